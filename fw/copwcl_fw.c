#include "copwcl_fw.h"

#include <stddef.h>

/* clk_ref cycles from bias_en to vco_en and creg_en in the auto sequence, 32 x 8 ns */
#define BIAS_WAIT_HOST_CYCLES 16u
/* a CTRL write reaches clk_ref within four reference cycles and status returns within four
   host cycles, so the first status read after a search write waits this long */
#define CROSSING_HOST_CYCLES 8u

#define SUPPLIES (COPWCL_CTRL_BIAS_EN | COPWCL_CTRL_VCO_EN | COPWCL_CTRL_CREG_EN)

void copwcl_default_config(struct copwcl_config *config)
{
    config->band = COPWCL_BAND_SEARCH;
    config->settle_wait = 0;
    config->poll_cycles = 16;
    config->vddr_polls = 32;
    config->lock_polls = 256;
    config->settle_polls = 128;
}

const char *copwcl_result_name(int result)
{
    switch (result) {
    case COPWCL_OK: return "ok";
    case COPWCL_TIMEOUT: return "timeout";
    case COPWCL_CAL_FAIL: return "cal_fail";
    case COPWCL_LOSS_OF_LOCK: return "loss_of_lock";
    case COPWCL_BAD_ARGUMENT: return "bad_argument";
    case COPWCL_READ_ONLY: return "read_only";
    case COPWCL_NO_DEVICE: return "no_device";
    default: return "unknown";
    }
}

/* REGISTER ACCESS */

static int writable(uint8_t addr)
{
    return addr == COPWCL_CTRL || addr == COPWCL_BAND || addr == COPWCL_VDDR_WAIT ||
           addr == COPWCL_SETTLE_WAIT;
}

uint8_t copwcl_read(const struct copwcl_bus *bus, uint8_t addr)
{
    return bus->read(bus->context, addr);
}

/* The hardware ignores these writes silently, so they are refused here before the bus. */
int copwcl_write(const struct copwcl_bus *bus, uint8_t addr, uint8_t value)
{
    if (!writable(addr))
        return COPWCL_READ_ONLY;
    if ((addr == COPWCL_CTRL && (value & 0x80u)) || (addr == COPWCL_BAND && value > 15u))
        return COPWCL_BAD_ARGUMENT;
    bus->write(bus->context, addr, value);
    return COPWCL_OK;
}

/* POLLING */

static uint8_t poll_status(const struct copwcl_bus *bus, const struct copwcl_config *config)
{
    bus->wait(bus->context, config->poll_cycles);
    return copwcl_read(bus, COPWCL_STATUS);
}

static int wait_vddr(const struct copwcl_bus *bus, const struct copwcl_config *config)
{
    for (uint32_t polls = 0; polls < config->vddr_polls; polls++)
        if (poll_status(bus, config) & COPWCL_STATUS_VDDR_OK)
            return COPWCL_OK;
    return COPWCL_TIMEOUT;
}

/* cal_fail and locked are both fresh here: the search write cleared the last search's result.
   cal_fail also comes 1024 reference cycles (8.2 us) after the search when the loop does not lock,
   well inside the default 256 polls. */
static int wait_lock(const struct copwcl_bus *bus, const struct copwcl_config *config)
{
    for (uint32_t polls = 0; polls < config->lock_polls; polls++) {
        const uint8_t status = poll_status(bus, config);
        if (status & COPWCL_STATUS_CAL_FAIL)
            return COPWCL_CAL_FAIL;
        if (status & COPWCL_STATUS_LOCKED)
            return COPWCL_OK;
    }
    return COPWCL_TIMEOUT;
}

/* lol clears one reference cycle after locked rises, so it only counts after the lock was seen. */
static int wait_settled(const struct copwcl_bus *bus, const struct copwcl_config *config)
{
    for (uint32_t polls = 0; polls < config->settle_polls; polls++) {
        const uint8_t status = poll_status(bus, config);
        if (!(status & COPWCL_STATUS_LOCKED) || (status & (COPWCL_STATUS_LOL | COPWCL_STATUS_REF_LOST)))
            return COPWCL_LOSS_OF_LOCK;
        if (status & COPWCL_STATUS_SETTLED)
            return COPWCL_OK;
    }
    return COPWCL_TIMEOUT;
}

/* BRING-UP */

struct saved {
    uint8_t band, settle_wait;
};

/* Every enable off in manual mode, and the fields written restored. */
static void undo(const struct copwcl_bus *bus, const struct saved *saved)
{
    bus->write(bus->context, COPWCL_CTRL, 0x00u);
    bus->write(bus->context, COPWCL_BAND, saved->band);
    bus->write(bus->context, COPWCL_SETTLE_WAIT, saved->settle_wait);
}

static int check_config(const struct copwcl_config *config)
{
    if (config->band != COPWCL_BAND_SEARCH && (config->band < 0 || config->band > 15))
        return COPWCL_BAD_ARGUMENT;
    if (config->vddr_polls == 0 || config->lock_polls == 0 || config->settle_polls == 0)
        return COPWCL_BAD_ARGUMENT;
    return COPWCL_OK;
}

static int run(const struct copwcl_bus *bus, const struct copwcl_config *config)
{
    uint8_t ctrl = SUPPLIES;
    int result;

    /* supplies in the sequencer's order */
    bus->write(bus->context, COPWCL_CTRL, 0x00u);
    bus->write(bus->context, COPWCL_CTRL, COPWCL_CTRL_BIAS_EN);
    bus->wait(bus->context, BIAS_WAIT_HOST_CYCLES);
    bus->write(bus->context, COPWCL_CTRL, ctrl);
    result = wait_vddr(bus, config);
    if (result != COPWCL_OK)
        return result;

    /* band search, or the preset alone with the band given */
    if (config->band != COPWCL_BAND_SEARCH) {
        bus->write(bus->context, COPWCL_BAND, (uint8_t)config->band);
        ctrl |= COPWCL_CTRL_BAND_OVR;
        bus->write(bus->context, COPWCL_CTRL, ctrl);
    }
    bus->write(bus->context, COPWCL_CTRL, ctrl | COPWCL_CTRL_SEARCH);
    bus->wait(bus->context, CROSSING_HOST_CYCLES);
    result = wait_lock(bus, config);
    if (result != COPWCL_OK)
        return result;

    /* corrector */
    bus->write(bus->context, COPWCL_CTRL, ctrl | COPWCL_CTRL_PW_REQ);
    return wait_settled(bus, config);
}

int copwcl_start(const struct copwcl_bus *bus, const struct copwcl_config *config)
{
    struct saved saved;
    int result;

    if (bus == NULL || bus->read == NULL || bus->write == NULL || bus->wait == NULL || config == NULL)
        return COPWCL_BAD_ARGUMENT;
    result = check_config(config);
    if (result != COPWCL_OK)
        return result;
    if (copwcl_read(bus, COPWCL_ID) != COPWCL_BLOCK_ID)
        return COPWCL_NO_DEVICE;

    saved.band = copwcl_read(bus, COPWCL_BAND);
    saved.settle_wait = copwcl_read(bus, COPWCL_SETTLE_WAIT);
    if (config->settle_wait != 0)
        bus->write(bus->context, COPWCL_SETTLE_WAIT, config->settle_wait);

    result = run(bus, config);
    if (result != COPWCL_OK)
        undo(bus, &saved);
    return result;
}

int copwcl_stop(const struct copwcl_bus *bus)
{
    if (bus == NULL || bus->write == NULL)
        return COPWCL_BAD_ARGUMENT;
    bus->write(bus->context, COPWCL_CTRL, 0x00u);
    return COPWCL_OK;
}
