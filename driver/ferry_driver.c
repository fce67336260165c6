/* Ferry-TXclock bring-up driver */
#include "ferry_driver.h"

#define KCAL_MAX 0xFFFFu

static const char *const result_names[] = {
    "ok",
    "reference too low",
    "reference too high",
    "gain out of range",
    "no reference",
    "lock timeout",
    "stop timeout",
    "no device",
    "bad reference",
    "unknown error",
    "relocked",
    "bad bus frequency",
};

uint32_t ferry_kcal(uint32_t reference_hz)
{
    uint64_t kcal;

    if (reference_hz == 0u)
        return 0u;
    kcal = (FERRY_KCAL_HZ + reference_hz / 2u) / reference_hz;
    return kcal > KCAL_MAX ? 0u : (uint32_t)kcal;
}

/* Map a calibration error read from ERROR */
static int error_result(uint8_t error)
{
    switch (error) {
    case FERRY_REFERENCE_LOW:
    case FERRY_REFERENCE_HIGH:
    case FERRY_GAIN_RANGE:
    case FERRY_NO_REFERENCE:
        return error;
    default:
        return FERRY_UNKNOWN_ERROR;
    }
}

uint32_t ferry_reftimeout(uint32_t reference_hz, uint32_t bus_hz)
{
    uint64_t cycles;

    /* The reference monitor needs a bus faster than a quarter of the reference */
    if (reference_hz == 0u || (uint64_t)bus_hz * 4u <= reference_hz)
        return 0u;

    /* Cover four beats of eight reference cycles */
    cycles = (32u * (uint64_t)bus_hz + reference_hz - 1u) / reference_hz;
    return cycles > FERRY_REFTIMEOUT_MAX ? 0u : (uint32_t)cycles;
}

/* Tell whether more than the budget has passed since a start time */
static int expired(uint32_t start, uint32_t budget_us)
{
    return (uint32_t)(ferry_time_us() - start) > budget_us;
}

/* Wait for the sequencer to reach idle with the loop open */
static int wait_idle(uint32_t budget_us)
{
    uint32_t start = ferry_time_us();

    for (;;) {
        uint8_t status = reg_read(FERRY_STATUS);

        if ((status & FERRY_STATUS_CAL_ERROR) && reg_read(FERRY_ERROR) == FERRY_NO_REFERENCE)
            return FERRY_NO_REFERENCE;
        if (FERRY_STATUS_STATE(status) == FERRY_STATE_IDLE)
            return FERRY_OK;
        if (expired(start, budget_us))
            return FERRY_STOP_TIMEOUT;
    }
}

/* Open the loop, stop calibration and clear the sticky flags */
static int stop(uint32_t budget_us)
{
    reg_write(FERRY_CTRL, 0u);
    reg_write(FERRY_BAND, 0u);
    reg_write(FERRY_PUMP, 0u);

    reg_write(FERRY_STATUS, FERRY_STATUS_LOST);
    reg_write(FERRY_ERROR, 0u);

    return wait_idle(budget_us);
}

int ferry_reset(uint32_t reftimeout, uint32_t budget_us)
{
    if (reftimeout == 0u || reftimeout > FERRY_REFTIMEOUT_MAX)
        return FERRY_BAD_BUS;

    /* Check that the block answers */
    if (reg_read(FERRY_ID) != FERRY_ID_VALUE)
        return FERRY_NO_DEVICE;

    /* Set the timeout first, because a short one flags a running reference as lost on a fast bus */
    reg_write(FERRY_REFTIMEOUT, (uint8_t)reftimeout);
    return stop(budget_us);
}

int ferry_set_kcal(uint32_t kcal)
{
    uint8_t low = (uint8_t)(kcal & 0xFFu);
    uint8_t high = (uint8_t)(kcal >> 8);

    if (kcal == 0u || kcal > KCAL_MAX)
        return FERRY_BAD_REFERENCE;

    /* KCAL crosses bit by bit, so it is written with run clear */
    reg_write(FERRY_CTRL, 0u);
    reg_write(FERRY_KCAL_LOW, low);
    reg_write(FERRY_KCAL_HIGH, high);

    if (reg_read(FERRY_KCAL_LOW) != low || reg_read(FERRY_KCAL_HIGH) != high)
        return FERRY_NO_DEVICE;
    return FERRY_OK;
}

int ferry_start(void)
{
    reg_write(FERRY_STATUS, FERRY_STATUS_LOST);
    reg_write(FERRY_CTRL, FERRY_CTRL_RUN | FERRY_CTRL_AUTO_RELOCK);
    return FERRY_OK;
}

int ferry_wait_lock(uint32_t budget_us)
{
    uint32_t start = ferry_time_us();

    for (;;) {
        uint8_t status = reg_read(FERRY_STATUS);

        if (status & FERRY_STATUS_LOCKED)
            return FERRY_OK;

        /* An error of the last run can still read for a few bus cycles after start,
           so only a missing reference or an error in the fail state counts. */
        if (status & FERRY_STATUS_CAL_ERROR) {
            uint8_t error = reg_read(FERRY_ERROR);

            if (error == FERRY_NO_REFERENCE)
                return FERRY_NO_REFERENCE;
            if (FERRY_STATUS_STATE(status) == FERRY_STATE_FAIL)
                return error_result(error);
        }
        if (expired(start, budget_us))
            return FERRY_LOCK_TIMEOUT;
    }
}

/* Check the reference and bus, giving KCAL and REFTIMEOUT for them */
static int clocks(uint32_t reference_hz, uint32_t bus_hz, uint32_t *kcal, uint32_t *reftimeout)
{
    *kcal = ferry_kcal(reference_hz);
    if (*kcal == 0u)
        return FERRY_BAD_REFERENCE;
    *reftimeout = ferry_reftimeout(reference_hz, bus_hz);
    if (*reftimeout == 0u)
        return FERRY_BAD_BUS;
    return FERRY_OK;
}

/* Tell whether a calibration runs under auto relock with this KCAL and no error */
static int running_with(uint32_t kcal)
{
    uint8_t status;

    if (reg_read(FERRY_CTRL) != (FERRY_CTRL_RUN | FERRY_CTRL_AUTO_RELOCK))
        return 0;
    if (reg_read(FERRY_KCAL_LOW) != (kcal & 0xFFu) || reg_read(FERRY_KCAL_HIGH) != (kcal >> 8))
        return 0;
    status = reg_read(FERRY_STATUS);
    return !(status & FERRY_STATUS_CAL_ERROR) && FERRY_STATUS_STATE(status) != FERRY_STATE_FAIL;
}

int ferry_relock(uint32_t reference_hz, uint32_t bus_hz, uint32_t budget_us)
{
    uint32_t kcal, reftimeout;
    int result = clocks(reference_hz, bus_hz, &kcal, &reftimeout);

    if (result != FERRY_OK)
        return result;

    result = ferry_reset(reftimeout, budget_us);
    if (result != FERRY_OK)
        return result;

    result = ferry_set_kcal(kcal);
    if (result != FERRY_OK)
        return result;

    ferry_start();
    return ferry_wait_lock(budget_us);
}

int ferry_bring_up(uint32_t reference_hz, uint32_t bus_hz, uint32_t budget_us)
{
    uint32_t kcal, reftimeout;
    int result = clocks(reference_hz, bus_hz, &kcal, &reftimeout);

    if (result != FERRY_OK)
        return result;
    if (reg_read(FERRY_ID) != FERRY_ID_VALUE)
        return FERRY_NO_DEVICE;

    /* Keep a calibration that reset started with this KCAL. A restart would add
       the stop and the start-up phase to the lock time. */
    reg_write(FERRY_REFTIMEOUT, (uint8_t)reftimeout);
    if (running_with(kcal)) {
        reg_write(FERRY_STATUS, FERRY_STATUS_LOST);
        return ferry_wait_lock(budget_us);
    }
    return ferry_relock(reference_hz, bus_hz, budget_us);
}

int ferry_service(uint32_t budget_us)
{
    uint8_t status = reg_read(FERRY_STATUS);
    int result;

    if ((status & FERRY_STATUS_LOCKED) && !(status & FERRY_STATUS_LOST))
        return FERRY_OK;

    /* The logic has already relocked by itself, so only the flag is cleared */
    if (status & FERRY_STATUS_LOCKED) {
        reg_write(FERRY_STATUS, FERRY_STATUS_LOST);
        return FERRY_RELOCKED;
    }

    /* Restart calibration with the KCAL and REFTIMEOUT already written */
    if (reg_read(FERRY_ID) != FERRY_ID_VALUE)
        return FERRY_NO_DEVICE;
    result = stop(budget_us);
    if (result != FERRY_OK)
        return result;
    ferry_start();
    return ferry_wait_lock(budget_us);
}

const char *ferry_result_name(int result)
{
    if (result < 0 || result >= (int)(sizeof result_names / sizeof result_names[0]))
        return "unknown result";
    return result_names[result];
}
