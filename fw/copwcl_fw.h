#ifndef COPWCL_FW_H
#define COPWCL_FW_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTER MAP */
#define COPWCL_CTRL        0x0u
#define COPWCL_BAND        0x1u
#define COPWCL_STATUS      0x2u
#define COPWCL_RESULT      0x3u
#define COPWCL_VDDR_WAIT   0x4u
#define COPWCL_SETTLE_WAIT 0x5u
#define COPWCL_COUNT_L     0x6u
#define COPWCL_COUNT_H     0x7u
#define COPWCL_ID          0x8u

#define COPWCL_BLOCK_ID 0xC5u

#define COPWCL_CTRL_AUTO     0x01u
#define COPWCL_CTRL_BIAS_EN  0x02u
#define COPWCL_CTRL_VCO_EN   0x04u
#define COPWCL_CTRL_CREG_EN  0x08u
#define COPWCL_CTRL_SEARCH   0x10u
#define COPWCL_CTRL_PW_REQ   0x20u
#define COPWCL_CTRL_BAND_OVR 0x40u

#define COPWCL_STATUS_LOCKED       0x01u
#define COPWCL_STATUS_LOL          0x02u
#define COPWCL_STATUS_SETTLED      0x04u
#define COPWCL_STATUS_CAL_FAIL     0x08u
#define COPWCL_STATUS_VDDR_OK      0x10u
#define COPWCL_STATUS_SEARCH_BUSY  0x20u
#define COPWCL_STATUS_SEARCH_DONE  0x40u
#define COPWCL_STATUS_REF_LOST     0x80u

/* RESULT CODES */
enum copwcl_result {
    COPWCL_OK = 0,
    COPWCL_TIMEOUT = 1,
    COPWCL_CAL_FAIL = 2,
    COPWCL_LOSS_OF_LOCK = 3,
    COPWCL_BAD_ARGUMENT = 4,
    COPWCL_READ_ONLY = 5,
    COPWCL_NO_DEVICE = 6
};

/* Register access on clk_host. wait() lets the given number of host clock cycles pass. */
struct copwcl_bus {
    void *context;
    uint8_t (*read)(void *context, uint8_t addr);
    void (*write)(void *context, uint8_t addr, uint8_t value);
    void (*wait)(void *context, uint32_t host_cycles);
};

#define COPWCL_BAND_SEARCH (-1)

struct copwcl_config {
    int band;                  /* COPWCL_BAND_SEARCH, or 0 to 15 to skip the search */
    uint8_t settle_wait;       /* SETTLE_WAIT to write; 0 leaves the register as it is */
    uint32_t poll_cycles;      /* host cycles between two status reads */
    uint32_t vddr_polls;
    uint32_t lock_polls;       /* search and lock together */
    uint32_t settle_polls;
};

void copwcl_default_config(struct copwcl_config *config);
const char *copwcl_result_name(int result);

uint8_t copwcl_read(const struct copwcl_bus *bus, uint8_t addr);
int copwcl_write(const struct copwcl_bus *bus, uint8_t addr, uint8_t value);

int copwcl_start(const struct copwcl_bus *bus, const struct copwcl_config *config);
int copwcl_stop(const struct copwcl_bus *bus);

#ifdef __cplusplus
}
#endif

#endif
