#!/usr/bin/env python3
# ======================================================================
# make_deck.py  Behavioural loop decks and their result table
# ======================================================================
"""Usage: make_deck.py write OUTDIR | make_deck.py report OUTDIR"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

COSIM_DELAY = 20        # ps, output delay of the path_model d_cosim
SETUP       = 5e-9      # address and data lead the request toggle
EDGE        = 50e-12    # controller stand-in edges
READ_WAIT   = 100e-9    # from a read request to sampling reg_rdata

ADDR = {"CTRL": 0, "STATUS": 1, "CODE": 2, "OVERRIDE": 3, "LOCKCODE": 4}

# ======================================================================
# Cases
# ======================================================================

TT = dict(t_pi=100, t_line=140, t_fine=15, t_stage=120, t_shift=0, trep=350)
FF = dict(t_pi=70, t_line=60, t_fine=9, t_stage=72, t_shift=0, trep=230)

CASES = [
    dict(name="tt_600", freq=600e6, plant=TT, tstop=650e-9,
         expect="lock", title="600 MHz, tt plant, search from reset"),
    dict(name="tt_400", freq=400e6, plant=TT, tstop=950e-9,
         expect="lock", title="400 MHz, tt plant, search from reset"),
    dict(name="low_end", freq=600e6, plant=dict(TT, t_shift=750), tstop=650e-9,
         expect="lock", title="600 MHz, tt plant 750 ps late, lock point near 20"),
    dict(name="high_end", freq=400e6, plant=FF, tstop=950e-9,
         expect="lock", title="400 MHz, ff steps, lock point near 235"),
    dict(name="top_end", freq=400e6, plant=dict(FF, t_shift=-90), tstop=950e-9,
         expect="fail", title="400 MHz, ff steps 90 ps early, lock point near 245"),
    dict(name="restore_below", freq=600e6, plant=TT, tstop=750e-9, restore=65,
         expect="restore", title="600 MHz, tt plant, restore at 65 with k = 0"),
    dict(name="restore_above", freq=600e6, plant=TT, tstop=750e-9, restore=75,
         expect="restore", title="600 MHz, tt plant, restore at 75 with k = 0"),
]


def one_period_code(case):
    p = case["plant"]
    t0 = p["t_pi"] + p["t_line"] + p["t_shift"] + COSIM_DELAY + p["trep"]
    return (1e12 / case["freq"] - t0) / p["t_fine"]


def transactions(case):
    """Controller requests as (time, we, addr, data)."""
    tstop = case["tstop"]
    items = []
    if "restore" in case:
        items.append((70e-9, 1, ADDR["OVERRIDE"], case["restore"]))
        items.append((130e-9, 1, ADDR["CTRL"], 0x09))    # enable, restore, k = 0
        items.append((tstop - 240e-9, 0, ADDR["STATUS"], 0))
        items.append((tstop - 120e-9, 0, ADDR["CODE"], 0))
    else:
        items.append((tstop - 240e-9, 0, ADDR["STATUS"], 0))
        items.append((tstop - 120e-9, 0, ADDR["LOCKCODE"], 0))
    return items

# ======================================================================
# Deck
# ======================================================================


def pwl(levels):
    """levels: list of (time, 0 or 1), time ascending, starting low."""
    points = ["0 0"]
    now = 0
    for t, v in levels:
        if v == now:
            continue
        points.append("%.6gn %s" % (t * 1e9, "0" if now == 0 else "{vdd}"))
        points.append("%.6gn %s" % ((t + EDGE) * 1e9, "0" if v == 0 else "{vdd}"))
        now = v
    return "pwl(" + " ".join(points) + ")"


def controller(case):
    items = transactions(case)
    req = []
    bits = {"we": [], "a0": [], "a1": [], "a2": []}
    bits.update({"d%d" % i: [] for i in range(8)})
    toggle = 0
    for t, we, addr, data in items:
        toggle ^= 1
        req.append((t, toggle))
        bits["we"].append((t - SETUP, we))
        for i in range(3):
            bits["a%d" % i].append((t - SETUP, (addr >> i) & 1))
        for i in range(8):
            bits["d%d" % i].append((t - SETUP, (data >> i) & 1))
    lines = ["vreq    req_src  0  " + pwl(req)]
    for name, levels in bits.items():
        lines.append("v%-6s %-8s 0  %s" % (name, name + "_src", pwl(levels)))
    srcs = ["req_src"] + [n + "_src" for n in bits]
    nodes = ["reg_req", "reg_we"] + ["reg_a%d" % i for i in range(3)] + \
            ["reg_d%d" % i for i in range(8)]
    lines.append("areg    [" + " ".join(srcs) + "]")
    lines.append("+       [" + " ".join(nodes) + "] buf_bridge")
    return "\n".join(lines)


CONTROL = """\
.control
set num_threads=1
tran 5p {tstop_ns}n 0 5p

let codev = (code0_a + 2*code1_a + 4*code2_a + 8*code3_a + 16*code4_a + 32*code5_a + 64*code6_a + 128*code7_a)/1.2
let rdv   = (rd0_a + 2*rd1_a + 4*rd2_a + 8*rd3_a + 16*rd4_a + 32*rd5_a + 64*rd6_a + 128*rd7_a)/1.2
let ckd   = v(ckp) - v(ckn)
let t_end = {tstop_ns}e-9

* Lock
let t_lock = -1
let lock_code = -1
let cycles_to_lock = -1
let lock_held_cycles = 0
meas tran t_lock when v(lock_a)=0.6 rise=1
if t_lock > 0
  let t_at = t_lock + 1n
  meas tran lock_code find codev at=$&t_at
  let cycles_to_lock = (t_lock - trst)/tck
  let t_unlock = t_end
  meas tran t_unlock when v(lock_a)=0.6 fall=1 td=$&t_at
  let lock_held_cycles = (t_unlock - t_lock)/tck
end
let lol_max = -1
meas tran lol_max max v(lol_a)

* Register reads
let t_r1 = {read1_ns}e-9
let t_r2 = {read2_ns}e-9
let status = -1
let reg_second = -1
meas tran status find rdv at=$&t_r1
meas tran reg_second find rdv at=$&t_r2
let search_fail = floor(status/4) - 2*floor(status/8)
let state = floor(status/8)

* Codes and skew over the last 32 CK
let t_win = t_end - 32*tck
let code_min = -1
let code_max = -1
let code_mean = -1
meas tran code_min min codev from=$&t_win to=$&t_end
meas tran code_max max codev from=$&t_win to=$&t_end
meas tran code_mean avg codev from=$&t_win to=$&t_end
let t_clk = -1
let t_first = t_end - 40*tck
meas tran t_clk when v(clk_logic_a)=0.6 rise=1 td=$&t_first
let k = 0
while k < 4
  let t_s = t_clk + k*8*tck + 4*tck
  let seq = -1
  meas tran seq find codev at=$&t_s
  echo "code_cycle_$&k = $&seq"
  let k = k + 1
end
let k = 0
let skew_sum = 0
let skew_min = 1
let skew_max = -1
while k < 32
  let td = (floor(t_end/tck) - 33 + k)*tck + tck/2
  let t_dq = -1
  let t_ck = -1
  meas tran t_dq when v(dq_a)=0.6 rise=1 td=$&td
  meas tran t_ck when ckd=0 rise=1 td=$&td
  let skew = t_dq - t_ck
  let skew_sum = skew_sum + skew
  if skew < skew_min
    let skew_min = skew
  end
  if skew > skew_max
    let skew_max = skew
  end
  let k = k + 1
end
let skew_mean_ps = skew_sum/32*1e12
let skew_min_ps = skew_min*1e12
let skew_max_ps = skew_max*1e12

echo "one_period_code = {x:.2f}"
echo "lock_code = $&lock_code"
echo "cycles_to_lock = $&cycles_to_lock"
echo "lock_held_cycles = $&lock_held_cycles"
echo "lol_max = $&lol_max"
echo "status = $&status"
echo "search_fail = $&search_fail"
echo "state = $&state"
echo "reg_second = $&reg_second"
echo "code_min = $&code_min"
echo "code_max = $&code_max"
echo "code_mean = $&code_mean"
echo "skew_mean_ps = $&skew_mean_ps"
echo "skew_min_ps = $&skew_min_ps"
echo "skew_max_ps = $&skew_max_ps"
.endc
"""


def deck(case):
    p = case["plant"]
    items = transactions(case)
    plusargs = " ".join('"+%s=%d"' % (k, p[k])
                        for k in ("t_pi", "t_line", "t_fine", "t_stage", "t_shift"))
    text = []
    text.append("* %s  behavioural DLL loop, %s" % (case["name"], case["title"]))
    text.append("")
    text.append(".param vdd  = 1.2")
    text.append(".param tck  = %.6g" % (1 / case["freq"]))
    text.append(".param trst = 20n")
    text.append(".param trep = %dp" % p["trep"])
    text.append(".csparam tck  = {tck}")
    text.append(".csparam trst = {trst}")
    text.append("")
    text.append("* Icarus plant; its 20 ps d_cosim delay is the last part of the line")
    text.append('.model path_model d_cosim simulation="ivlng" delay=%dp irreversible=2'
                % COSIM_DELAY)
    text.append('+ sim_args=["build/logic/path_standin.vvp" %s]' % plusargs)
    text.append("")
    text.append("* Controller stand-in, toggle handshake")
    text.append(controller(case))
    text.append("")
    text.append(".include %s" % os.path.join(HERE, "plant.cir"))
    text.append("")
    text.append(CONTROL.format(tstop_ns="%.6g" % (case["tstop"] * 1e9),
                               read1_ns="%.6g" % ((items[-2][0] + READ_WAIT) * 1e9),
                               read2_ns="%.6g" % ((items[-1][0] + READ_WAIT) * 1e9),
                               x=one_period_code(case)))
    text.append(".end")
    return "\n".join(text) + "\n"

# ======================================================================
# Report
# ======================================================================


def results(path):
    values = {}
    if not os.path.exists(path):
        return values
    for line in open(path, errors="replace"):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return values


def judge(case, v):
    x = one_period_code(case)
    need = ("lock_code", "cycles_to_lock", "search_fail", "lol_max", "code_min", "code_max")
    if any(k not in v for k in need):
        return False, "no result"
    if case["expect"] == "fail":
        ok = v["search_fail"] == 1 and v["lock_code"] < 0
        return ok, "search_fail raised, no lock" if ok else "expected search_fail"
    if v["lock_code"] < 0:
        return False, "no lock"
    if v["lol_max"] > 0.6:
        return False, "lol raised"
    if v["lock_held_cycles"] < 32:
        return False, "lock held %.0f CK" % v["lock_held_cycles"]
    alternating = round(v["code_max"]) - round(v["code_min"]) == 1 \
        and abs(v["code_mean"] - v["code_min"] - 0.5) < 0.05
    if not alternating:
        return False, "no c / c + 1 alternation"
    c = v["lock_code"] if case["expect"] == "lock" else round(v["code_min"])
    if abs(c + 0.5 - x) > 1:
        return False, "c = %d against %.2f" % (c, x)
    if round(v["reg_second"]) != c:
        return False, "register reads %d" % v["reg_second"]
    return True, "c = %d, alternates %d / %d" % (c, round(v["code_min"]), round(v["code_max"]))


def report(outdir):
    print("CK cycles count from the rst_n release. x is the one-period code.")
    print("%-14s %6s %5s %9s %8s %5s %8s %-16s %s" % (
        "case", "x", "lock", "CK cycles", "held CK", "fail", "skew ps", "last codes", "verdict"))
    failures = 0
    for case in CASES:
        v = results(os.path.join(outdir, case["name"] + ".log"))
        ok, why = judge(case, v)
        if case["expect"] == "restore" and v.get("lock_code", -1) >= 0:
            v["lock_code"] = round(v["code_min"])
        failures += not ok
        codes = " ".join("%d" % v["code_cycle_%d" % k] for k in range(4)
                         if v.get("code_cycle_%d" % k, -1) >= 0)
        print("%-14s %6.2f %5s %9s %8s %5s %8s %-16s %s: %s" % (
            case["name"], one_period_code(case),
            "%d" % v["lock_code"] if v.get("lock_code", -1) >= 0 else "-",
            "%.1f" % v["cycles_to_lock"] if v.get("cycles_to_lock", -1) >= 0 else "-",
            "%.0f" % v["lock_held_cycles"] if v.get("lock_held_cycles", 0) > 0 else "-",
            "%d" % v["search_fail"] if "search_fail" in v else "-",
            "%.1f" % v["skew_mean_ps"] if v.get("lock_code", -1) >= 0 and "skew_mean_ps" in v else "-",
            codes, "pass" if ok else "FAIL", why))
    return 1 if failures else 0


def main(argv):
    if len(argv) != 3 or argv[1] not in ("write", "report"):
        print(__doc__)
        return 2
    outdir = argv[2]
    if argv[1] == "write":
        os.makedirs(outdir, exist_ok=True)
        for case in CASES:
            with open(os.path.join(outdir, case["name"] + ".sp"), "w") as f:
                f.write(deck(case))
        print(" ".join(c["name"] for c in CASES))
        return 0
    return report(outdir)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
