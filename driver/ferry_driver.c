/* Ferry-TXclock bring-up driver */
#include "ferry_driver.h"

#define KCAL_MAX 0xFFFFu

static const char *const result_names[] = {
    "ok",
    "reference too low",
    "reference too high",
    "gain out of range",
    "no reference",
    "lock poll exhausted",
    "stop poll exhausted",
    "no device",
    "bad reference",
    "unknown error",
    "relocked",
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

/* Wait for the sequencer to reach idle with the loop open */
static int wait_idle(uint32_t polls)
{
    for (uint32_t poll = 0; poll < polls; poll++) {
        uint8_t status = reg_read(FERRY_STATUS);

        if ((status & FERRY_STATUS_CAL_ERROR) && reg_read(FERRY_ERROR) == FERRY_NO_REFERENCE)
            return FERRY_NO_REFERENCE;
        if (FERRY_STATUS_STATE(status) == FERRY_STATE_IDLE)
            return FERRY_OK;
    }
    return FERRY_STOP_TIMEOUT;
}

int ferry_reset(uint32_t polls)
{
    /* Check that the block answers */
    if (reg_read(FERRY_ID) != FERRY_ID_VALUE)
        return FERRY_NO_DEVICE;

    /* Open the loop and stop calibration */
    reg_write(FERRY_CTRL, 0u);
    reg_write(FERRY_BAND, 0u);
    reg_write(FERRY_PUMP, 0u);
    reg_write(FERRY_REFTIMEOUT, FERRY_REFTIMEOUT_RESET);

    /* Clear the sticky flags */
    reg_write(FERRY_STATUS, FERRY_STATUS_LOST);
    reg_write(FERRY_ERROR, 0u);

    return wait_idle(polls);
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

int ferry_wait_lock(uint32_t polls)
{
    for (uint32_t poll = 0; poll < polls; poll++) {
        uint8_t status = reg_read(FERRY_STATUS);
        uint8_t error;

        if (status & FERRY_STATUS_LOCKED)
            return FERRY_OK;
        if (!(status & FERRY_STATUS_CAL_ERROR))
            continue;

        /* An error of the last run can still read for a few bus cycles after start,
           so only a missing reference or an error in the fail state counts. */
        error = reg_read(FERRY_ERROR);
        if (error == FERRY_NO_REFERENCE)
            return FERRY_NO_REFERENCE;
        if (FERRY_STATUS_STATE(status) == FERRY_STATE_FAIL)
            return error_result(error);
    }
    return FERRY_LOCK_TIMEOUT;
}

int ferry_bring_up(uint32_t reference_hz, uint32_t polls)
{
    uint32_t kcal = ferry_kcal(reference_hz);
    int result;

    if (kcal == 0u)
        return FERRY_BAD_REFERENCE;

    result = ferry_reset(polls);
    if (result != FERRY_OK)
        return result;

    result = ferry_set_kcal(kcal);
    if (result != FERRY_OK)
        return result;

    ferry_start();
    return ferry_wait_lock(polls);
}

int ferry_relock(uint32_t polls)
{
    /* Restart calibration with the KCAL already written */
    int result = ferry_reset(polls);

    if (result != FERRY_OK)
        return result;
    ferry_start();
    return ferry_wait_lock(polls);
}

int ferry_service(uint32_t polls)
{
    uint8_t status = reg_read(FERRY_STATUS);

    if ((status & FERRY_STATUS_LOCKED) && !(status & FERRY_STATUS_LOST))
        return FERRY_OK;

    /* The logic has already relocked by itself, so only the flag is cleared */
    if (status & FERRY_STATUS_LOCKED) {
        reg_write(FERRY_STATUS, FERRY_STATUS_LOST);
        return FERRY_RELOCKED;
    }
    return ferry_relock(polls);
}

const char *ferry_result_name(int result)
{
    if (result < 0 || result >= (int)(sizeof result_names / sizeof result_names[0]))
        return "unknown result";
    return result_names[result];
}
