/* Trisco bring-up driver */
#include "trisco_driver.h"
#include "trisco_regs.h"
#include "trisco_defaults.h"

static int reg_read(struct trisco *device, uint32_t offset, uint32_t *value)
{
    const struct trisco_bus *bus = device->bus;
    return bus->read(bus->context, offset, value) ? TRISCO_ERR_BUS : TRISCO_OK;
}

static int reg_write(struct trisco *device, uint32_t offset, uint32_t value)
{
    const struct trisco_bus *bus = device->bus;
    return bus->write(bus->context, offset, value) ? TRISCO_ERR_BUS : TRISCO_OK;
}

#define POLLS_USED 1

/* Poll STATUS until (STATUS & mask) == value, at most polls reads */
static int wait_status(struct trisco *device, uint32_t mask, uint32_t value, unsigned polls,
                       uint32_t *status)
{
    for (unsigned i = 0; i < polls; i++) {
        int error = reg_read(device, TRISCO_STATUS, status);
        if (error)
            return error;
        if ((*status & mask) == value)
            return TRISCO_OK;
        device->bus->pause(device->bus->context);
    }
    return POLLS_USED;
}

void trisco_default_config(struct trisco_config *config)
{
    config->search = (TRISCO_DEFAULT_CTRL & TRISCO_CTRL_SEARCH_EN) != 0;
    config->recentre = (TRISCO_DEFAULT_CTRL & TRISCO_CTRL_RECENTRE_EN) != 0;
    config->band = TRISCO_DEFAULT_BAND;
    config->acq_coef = TRISCO_DEFAULT_ACQ_COEF;
    config->bb_coef = TRISCO_DEFAULT_BB_COEF;
    config->gears = TRISCO_DEFAULT_GEARS;
    config->reversals = TRISCO_DEFAULT_REVERSALS;
    config->lock_cfg = TRISCO_DEFAULT_LOCK_CFG;
    config->pending_polls = 20;
    config->lock_polls = 400;
}

int trisco_open(struct trisco *device, const struct trisco_bus *bus)
{
    uint32_t id;
    device->bus = bus;
    device->ctrl = 0;
    device->fail_cause = TRISCO_CAUSE_NONE;
    device->events = 0;
    trisco_default_config(&device->config);
    if (reg_read(device, TRISCO_ID, &id))
        return TRISCO_ERR_BUS;
    return id == TRISCO_ID_VALUE ? TRISCO_OK : TRISCO_ERR_ID;
}

/* Disable the loop and wait for the core to act on it
 * A loop left in a failed state restarts only if it sees the disable before
 * the next enable, which a later write would otherwise overtake. Without a
 * reference the wait runs out and the disable stays posted. */
int trisco_disable(struct trisco *device)
{
    uint32_t status;
    int error;

    device->ctrl &= ~TRISCO_CTRL_ENABLE;
    if ((error = reg_write(device, TRISCO_CTRL, device->ctrl)))
        return error;
    error = wait_status(device, TRISCO_STATUS_PENDING, 0, device->config.pending_polls, &status);
    return error == POLLS_USED ? TRISCO_OK : error;
}

int trisco_power_up(struct trisco *device, const struct trisco_config *config)
{
    uint32_t status = 0;
    int error;

    device->config = *config;
    device->fail_cause = TRISCO_CAUSE_NONE;

    /* Bias on with the loop disabled */
    device->ctrl = TRISCO_CTRL_BIAS_EN;
    if ((error = reg_write(device, TRISCO_CTRL, device->ctrl)))
        return error;

    /* Configure */
    if ((error = reg_write(device, TRISCO_BAND, config->band)) ||
        (error = reg_write(device, TRISCO_ACQ_COEF, config->acq_coef)) ||
        (error = reg_write(device, TRISCO_BB_COEF, config->bb_coef)) ||
        (error = reg_write(device, TRISCO_GEARS, config->gears)) ||
        (error = reg_write(device, TRISCO_REVERSALS, config->reversals)) ||
        (error = reg_write(device, TRISCO_LOCK_CFG, config->lock_cfg)) ||
        (error = reg_write(device, TRISCO_IRQ, TRISCO_IRQ_ALL)) ||
        (error = reg_write(device, TRISCO_IRQ_EN, TRISCO_IRQ_ALL)))
        return error;

    /* Enable */
    device->ctrl |= TRISCO_CTRL_ENABLE | (config->search ? TRISCO_CTRL_SEARCH_EN : 0) |
                    (config->recentre ? TRISCO_CTRL_RECENTRE_EN : 0);
    if ((error = reg_write(device, TRISCO_CTRL, device->ctrl)))
        return error;

    /* Wait for the loop to act on the posted write
     * PENDING stays set until the core has taken the word and cleared the
     * flags of the last run, so BAND_FAIL read after it is fresh. It stays
     * pending while the reference is absent; the loop then starts by itself
     * once the reference returns. */
    error = wait_status(device, TRISCO_STATUS_PENDING, 0, config->pending_polls, &status);
    if (error == POLLS_USED)
        return TRISCO_ERR_NO_REF;
    if (error)
        return error;

    /* Wait for lock or a failed band search */
    for (unsigned i = 0; i < config->lock_polls; i++) {
        if ((error = reg_read(device, TRISCO_STATUS, &status)))
            return error;
        if (status & TRISCO_STATUS_LOCK)
            return TRISCO_OK;
        if (status & TRISCO_STATUS_BAND_FAIL) {
            device->fail_cause = TRISCO_FIELD(status, TRISCO_STATUS_FAIL_CAUSE);
            trisco_disable(device);
            return TRISCO_ERR_BAND_FAIL;
        }
        device->bus->pause(device->bus->context);
    }
    return (status & TRISCO_STATUS_REF_LOST) ? TRISCO_ERR_NO_REF : TRISCO_ERR_NO_LOCK;
}

int trisco_locked(struct trisco *device)
{
    uint32_t status;
    if (reg_read(device, TRISCO_STATUS, &status))
        return TRISCO_ERR_BUS;
    return (status & TRISCO_STATUS_LOCK) ? 1 : 0;
}

int trisco_read_codes(struct trisco *device, struct trisco_codes *codes)
{
    uint32_t word;
    uint32_t integ;

    /* CODES takes the snapshot; INTEG reads the same one */
    if (reg_read(device, TRISCO_CODES, &word) || reg_read(device, TRISCO_INTEG, &integ))
        return TRISCO_ERR_BUS;
    codes->band = TRISCO_FIELD(word, TRISCO_CODES_BAND);
    codes->acq = TRISCO_FIELD(word, TRISCO_CODES_ACQ);
    codes->dac = TRISCO_FIELD(word, TRISCO_CODES_DAC);
    codes->trim = TRISCO_FIELD(word, TRISCO_CODES_TRIM);
    codes->gear = TRISCO_FIELD(word, TRISCO_CODES_GEAR);
    codes->beta = TRISCO_FIELD(word, TRISCO_CODES_BETA);
    codes->state = TRISCO_FIELD(word, TRISCO_CODES_STATE);
    codes->integ = TRISCO_FIELD(integ, TRISCO_INTEG);
    return (word & TRISCO_CODES_STALE) ? TRISCO_ERR_STALE : TRISCO_OK;
}

/* Read and clear the pending interrupts */
int trisco_service_irq(struct trisco *device, uint32_t *events)
{
    uint32_t pending;
    uint32_t status;

    if (reg_read(device, TRISCO_IRQ, &pending) || reg_write(device, TRISCO_IRQ, pending) ||
        reg_read(device, TRISCO_STATUS, &status))
        return TRISCO_ERR_BUS;
    if (pending & TRISCO_IRQ_BAND_FAIL)
        device->fail_cause = TRISCO_FIELD(status, TRISCO_STATUS_FAIL_CAUSE);
    device->events |= pending;
    *events = pending;
    return TRISCO_OK;
}

/* Wait for the reference to return and the loop to lock again
 * The loop restarts from acquisition by itself; if it has not locked within
 * the poll bound it is disabled and powered up once more. */
int trisco_recover(struct trisco *device)
{
    uint32_t status;
    int error;

    error = wait_status(device, TRISCO_STATUS_REF_LOST, 0, device->config.lock_polls, &status);
    if (error == POLLS_USED)
        return TRISCO_ERR_NO_REF;
    if (error)
        return error;
    error = wait_status(device, TRISCO_STATUS_LOCK, TRISCO_STATUS_LOCK, device->config.lock_polls, &status);
    if (error != POLLS_USED)
        return error;
    if ((error = trisco_disable(device)))
        return error;
    return trisco_power_up(device, &device->config);
}

const char *trisco_error_name(int error)
{
    switch (error) {
    case TRISCO_OK: return "ok";
    case TRISCO_ERR_BUS: return "bus error";
    case TRISCO_ERR_ID: return "wrong ID";
    case TRISCO_ERR_NO_REF: return "no reference";
    case TRISCO_ERR_BAND_FAIL: return "band search failed";
    case TRISCO_ERR_NO_LOCK: return "no lock";
    case TRISCO_ERR_STALE: return "stale codes";
    default: return "unknown error";
    }
}
