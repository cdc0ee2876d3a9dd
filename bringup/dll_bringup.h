/* ======================================================================
 * dll_bringup.h  DLL bring-up over the register port
 * ====================================================================== */
#ifndef DLL_BRINGUP_H
#define DLL_BRINGUP_H

#ifdef __cplusplus
extern "C" {
#endif

/* ----------------------------------------------------------------------
 * Register map
 * ---------------------------------------------------------------------- */

enum {
    DLL_ADDR_CTRL     = 0,
    DLL_ADDR_STATUS   = 1,
    DLL_ADDR_CODE     = 2,
    DLL_ADDR_OVERRIDE = 3,
    DLL_ADDR_LOCKCODE = 4,
    DLL_ADDR_CLEAR    = 5
};

enum {
    DLL_CTRL_ENABLE      = 0x01,
    DLL_CTRL_AUTO_RELOCK = 0x02,
    DLL_CTRL_OVERRIDE    = 0x04,
    DLL_CTRL_RESTORE     = 0x08,
    DLL_CTRL_K_SHIFT     = 4,
    DLL_CTRL_K_MASK      = 0x70
};

enum {
    DLL_STATUS_LOCK        = 0x01,
    DLL_STATUS_LOL         = 0x02,
    DLL_STATUS_SEARCH_FAIL = 0x04,
    DLL_STATUS_STATE_SHIFT = 3,
    DLL_STATUS_STATE_MASK  = 0x38
};

/* ----------------------------------------------------------------------
 * Results
 * ---------------------------------------------------------------------- */

typedef enum dll_status {
    DLL_OK            = 0,
    DLL_RESTARTED     = 1,
    DLL_RESTORED      = 2,
    DLL_TIMEOUT       = 3,
    DLL_SEARCH_FAIL   = 4,
    DLL_LOST_LOCK     = 5,
    DLL_BAD_ADDRESS   = 6,
    DLL_BAD_VALUE     = 7,
    DLL_BAD_ARGUMENT  = 8,
    DLL_BUS_ERROR     = 9
} dll_status;

/* Each callback returns a negative number when the access fails. read
 * returns the register value, 0 to 255. */
typedef struct dll_ops {
    void *context;
    int (*read)(void *context, int address);
    int (*write)(void *context, int address, int value);
    int (*wait)(void *context, int cycles);
} dll_ops;

typedef struct dll_config {
    int update_k;       /* 0 to 7 */
    int auto_relock;    /* 0 or 1 */
    int lock_cycles;    /* logic cycles allowed for lock */
    int poll_cycles;    /* logic cycles between STATUS reads */
} dll_config;

typedef struct dll_result {
    int status;         /* last STATUS read */
    int code;
    int lock_code;
    int cycles;         /* logic cycles waited */
} dll_result;

/* ----------------------------------------------------------------------
 * Functions
 * ---------------------------------------------------------------------- */

const char *dll_status_name(int status);

dll_status dll_read_register(const dll_ops *ops, int address, int *value);
dll_status dll_write_register(const dll_ops *ops, int address, int value);

dll_status dll_start(const dll_ops *ops, const dll_config *config, dll_result *result);
dll_status dll_wait_lock(const dll_ops *ops, const dll_config *config, dll_result *result);
dll_status dll_read_codes(const dll_ops *ops, dll_result *result);
dll_status dll_recover(const dll_ops *ops, const dll_config *config, int saved_code, dll_result *result);
dll_status dll_enable_tracking(const dll_ops *ops, const dll_config *config);
dll_status dll_monitor(const dll_ops *ops, const dll_config *config, int cycles, dll_result *result);

#ifdef __cplusplus
}
#endif

#endif
