/* ======================================================================
 * dll_bringup.c  DLL bring-up over the register port
 * ====================================================================== */
#include "dll_bringup.h"

#include <stddef.h>

/* ======================================================================
 * Names and checks
 * ====================================================================== */

const char *dll_status_name(int status)
{
    switch (status) {
    case DLL_OK:           return "ok";
    case DLL_RESTARTED:    return "restarted";
    case DLL_RESTORED:     return "restored";
    case DLL_TIMEOUT:      return "timeout";
    case DLL_SEARCH_FAIL:  return "search_fail";
    case DLL_LOST_LOCK:    return "lost_lock";
    case DLL_BAD_ADDRESS:  return "bad_address";
    case DLL_BAD_VALUE:    return "bad_value";
    case DLL_BAD_ARGUMENT: return "bad_argument";
    case DLL_BUS_ERROR:    return "bus_error";
    default:               return "unknown";
    }
}

static int ops_valid(const dll_ops *ops)
{
    return ops != NULL && ops->read != NULL && ops->write != NULL && ops->wait != NULL;
}

static dll_status config_check(const dll_config *config)
{
    if (config == NULL)
        return DLL_BAD_ARGUMENT;
    if (config->update_k < 0 || config->update_k > 7)
        return DLL_BAD_VALUE;
    if (config->auto_relock != 0 && config->auto_relock != 1)
        return DLL_BAD_VALUE;
    if (config->lock_cycles < 1 || config->poll_cycles < 1)
        return DLL_BAD_ARGUMENT;
    return DLL_OK;
}

static int ctrl_value(const dll_config *config, int flags)
{
    return flags | (config->update_k << DLL_CTRL_K_SHIFT);
}

/* ======================================================================
 * Register access
 * ====================================================================== */

dll_status dll_read_register(const dll_ops *ops, int address, int *value)
{
    int data;

    if (!ops_valid(ops) || value == NULL)
        return DLL_BAD_ARGUMENT;
    if (address < DLL_ADDR_CTRL || address > DLL_ADDR_LOCKCODE)
        return DLL_BAD_ADDRESS;

    data = ops->read(ops->context, address);
    if (data < 0 || data > 255)
        return DLL_BUS_ERROR;
    *value = data;
    return DLL_OK;
}

dll_status dll_write_register(const dll_ops *ops, int address, int value)
{
    if (!ops_valid(ops))
        return DLL_BAD_ARGUMENT;
    if (address != DLL_ADDR_CTRL && address != DLL_ADDR_OVERRIDE && address != DLL_ADDR_CLEAR)
        return DLL_BAD_ADDRESS;
    if (value < 0 || value > 255)
        return DLL_BAD_VALUE;

    /* Bit 7 of CTRL is reserved */
    if (address == DLL_ADDR_CTRL && (value & 0x80))
        return DLL_BAD_VALUE;

    return ops->write(ops->context, address, value) < 0 ? DLL_BUS_ERROR : DLL_OK;
}

static dll_status wait_cycles(const dll_ops *ops, int cycles)
{
    return ops->wait(ops->context, cycles) < 0 ? DLL_BUS_ERROR : DLL_OK;
}

/* ======================================================================
 * Lock
 * ====================================================================== */

dll_status dll_read_codes(const dll_ops *ops, dll_result *result)
{
    dll_status error;

    if (result == NULL)
        return DLL_BAD_ARGUMENT;
    if ((error = dll_read_register(ops, DLL_ADDR_STATUS, &result->status)) != DLL_OK)
        return error;
    if ((error = dll_read_register(ops, DLL_ADDR_CODE, &result->code)) != DLL_OK)
        return error;
    return dll_read_register(ops, DLL_ADDR_LOCKCODE, &result->lock_code);
}

/* Every wait comes before its STATUS read, because a CLEAR or CTRL write
 * only acts on the next logic edge and the flags read before it are stale. */
dll_status dll_wait_lock(const dll_ops *ops, const dll_config *config, dll_result *result)
{
    dll_status error;
    int        chunk;

    if (!ops_valid(ops) || result == NULL)
        return DLL_BAD_ARGUMENT;
    if ((error = config_check(config)) != DLL_OK)
        return error;

    result->cycles = 0;
    while (result->cycles < config->lock_cycles) {
        chunk = config->lock_cycles - result->cycles;
        if (chunk > config->poll_cycles)
            chunk = config->poll_cycles;
        if ((error = wait_cycles(ops, chunk)) != DLL_OK)
            return error;
        result->cycles += chunk;

        if ((error = dll_read_register(ops, DLL_ADDR_STATUS, &result->status)) != DLL_OK)
            return error;
        if (result->status & DLL_STATUS_LOCK)
            return dll_read_codes(ops, result);
        if (result->status & DLL_STATUS_SEARCH_FAIL)
            return DLL_SEARCH_FAIL;
        if (result->status & DLL_STATUS_LOL)
            return DLL_LOST_LOCK;
    }
    return DLL_TIMEOUT;
}

/* Clearing enable for one logic cycle sends the sequencer to idle, and
 * setting it again restarts the search from the start-up wait. Automatic
 * relock stays off until tracking is enabled, so a loss is reported. */
static dll_status restart_search(const dll_ops *ops, const dll_config *config, dll_result *result)
{
    dll_status error;

    if ((error = dll_write_register(ops, DLL_ADDR_CTRL, ctrl_value(config, 0))) != DLL_OK)
        return error;
    if ((error = wait_cycles(ops, 1)) != DLL_OK)
        return error;
    if ((error = dll_write_register(ops, DLL_ADDR_CLEAR, 1)) != DLL_OK)
        return error;
    if ((error = dll_write_register(ops, DLL_ADDR_CTRL, ctrl_value(config, DLL_CTRL_ENABLE))) != DLL_OK)
        return error;
    return dll_wait_lock(ops, config, result);
}

dll_status dll_start(const dll_ops *ops, const dll_config *config, dll_result *result)
{
    dll_status error;

    if (!ops_valid(ops) || result == NULL)
        return DLL_BAD_ARGUMENT;
    if ((error = config_check(config)) != DLL_OK)
        return error;
    return restart_search(ops, config, result);
}

/* ======================================================================
 * Failed search
 * ====================================================================== */

/* A saved code of -1 restarts the search, and a code of 0 to 255 is
 * restored, tracking from OVERRIDE without a search. */
dll_status dll_recover(const dll_ops *ops, const dll_config *config, int saved_code, dll_result *result)
{
    dll_status error;

    if (!ops_valid(ops) || result == NULL)
        return DLL_BAD_ARGUMENT;
    if ((error = config_check(config)) != DLL_OK)
        return error;
    if (saved_code < -1 || saved_code > 255)
        return DLL_BAD_VALUE;

    if (saved_code < 0) {
        error = restart_search(ops, config, result);
        return error == DLL_OK ? DLL_RESTARTED : error;
    }

    if ((error = dll_write_register(ops, DLL_ADDR_CLEAR, 1)) != DLL_OK)
        return error;
    if ((error = dll_write_register(ops, DLL_ADDR_OVERRIDE, saved_code)) != DLL_OK)
        return error;
    error = dll_write_register(ops, DLL_ADDR_CTRL, ctrl_value(config, DLL_CTRL_ENABLE | DLL_CTRL_RESTORE));
    if (error != DLL_OK)
        return error;
    error = dll_wait_lock(ops, config, result);
    return error == DLL_OK ? DLL_RESTORED : error;
}

/* ======================================================================
 * Tracking
 * ====================================================================== */

dll_status dll_enable_tracking(const dll_ops *ops, const dll_config *config)
{
    dll_status error;
    int        value;
    int        readback;

    if (!ops_valid(ops))
        return DLL_BAD_ARGUMENT;
    if ((error = config_check(config)) != DLL_OK)
        return error;

    value = ctrl_value(config, DLL_CTRL_ENABLE | (config->auto_relock ? DLL_CTRL_AUTO_RELOCK : 0));
    if ((error = dll_write_register(ops, DLL_ADDR_CTRL, value)) != DLL_OK)
        return error;
    if ((error = dll_read_register(ops, DLL_ADDR_CTRL, &readback)) != DLL_OK)
        return error;
    return readback == value ? DLL_OK : DLL_BUS_ERROR;
}

/* The first STATUS without lock, or with lol, ends the watch. lol is left
 * set for the caller to read and clear. */
dll_status dll_monitor(const dll_ops *ops, const dll_config *config, int cycles, dll_result *result)
{
    dll_status error;
    int        chunk;

    if (!ops_valid(ops) || result == NULL)
        return DLL_BAD_ARGUMENT;
    if ((error = config_check(config)) != DLL_OK)
        return error;
    if (cycles < 0)
        return DLL_BAD_ARGUMENT;

    result->cycles = 0;
    while (result->cycles < cycles) {
        chunk = cycles - result->cycles;
        if (chunk > config->poll_cycles)
            chunk = config->poll_cycles;
        if ((error = wait_cycles(ops, chunk)) != DLL_OK)
            return error;
        result->cycles += chunk;

        if ((error = dll_read_register(ops, DLL_ADDR_STATUS, &result->status)) != DLL_OK)
            return error;
        if ((result->status & DLL_STATUS_LOL) || !(result->status & DLL_STATUS_LOCK)) {
            dll_read_register(ops, DLL_ADDR_CODE, &result->code);
            return DLL_LOST_LOCK;
        }
    }
    return dll_read_codes(ops, result);
}
