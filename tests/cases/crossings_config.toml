# A two-corner configuration for the crossing table's tests
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "ss_1p14V_m40C"
process = "ss"
vdd     = 1.14
temp    = -40

[[corner]]
name    = "ff_1p14V_105C"
process = "ff"
vdd     = 1.14
temp    = 105

[[spec]]
name   = "line_spare_low"
figure = "range.spare_low_steps"
min    = 2
unit   = "steps"
at     = {fck_mhz = [400, 600]}

[[spec]]
name   = "pd_offset"
figure = "pd.offset_ps"
min    = -8
max    = 8
unit   = "ps"
