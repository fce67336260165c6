/* Ferry-TXclock bring-up driver */
#ifndef FERRY_DRIVER_H
#define FERRY_DRIVER_H

#include <stdint.h>

/* Register access and a free-running microsecond clock, provided by the platform */
uint8_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint8_t value);
uint32_t ferry_time_us(void);

/* Register map */
#define FERRY_CTRL        0x00u
#define FERRY_STATUS      0x01u
#define FERRY_ERROR       0x02u
#define FERRY_BAND        0x03u
#define FERRY_PUMP        0x04u
#define FERRY_KCAL_LOW    0x05u
#define FERRY_KCAL_HIGH   0x06u
#define FERRY_GAIN_LOW    0x07u
#define FERRY_GAIN_HIGH   0x08u
#define FERRY_REFTIMEOUT  0x09u
#define FERRY_ID          0x0Fu

#define FERRY_CTRL_RUN          0x01u
#define FERRY_CTRL_AUTO_RELOCK  0x02u
#define FERRY_CTRL_MANUAL       0x04u
#define FERRY_CTRL_HOLD_PRESET  0x08u

#define FERRY_STATUS_LOCKED     0x01u
#define FERRY_STATUS_LOST       0x02u
#define FERRY_STATUS_CAL_DONE   0x04u
#define FERRY_STATUS_CAL_ERROR  0x08u
#define FERRY_STATUS_STATE(s)   (((s) >> 4) & 0x0Fu)

#define FERRY_STATE_IDLE   0u
#define FERRY_STATE_TRACK  8u
#define FERRY_STATE_FAIL   9u

#define FERRY_ID_VALUE          0xF3u
#define FERRY_REFTIMEOUT_MAX    255u

/* KCAL times the reference frequency, in hertz (12039 at 200 MHz) */
#define FERRY_KCAL_HZ  2407874271683ull

/* Results; 1 to 4 equal the ERROR register's codes */
enum ferry_result {
    FERRY_OK              = 0,
    FERRY_REFERENCE_LOW   = 1,
    FERRY_REFERENCE_HIGH  = 2,
    FERRY_GAIN_RANGE      = 3,
    FERRY_NO_REFERENCE    = 4,
    FERRY_LOCK_TIMEOUT    = 5,
    FERRY_STOP_TIMEOUT    = 6,
    FERRY_NO_DEVICE       = 7,
    FERRY_BAD_REFERENCE   = 8,
    FERRY_UNKNOWN_ERROR   = 9,
    FERRY_RELOCKED        = 10,
    FERRY_BAD_BUS         = 11
};

/* Host access layer (ferry_access.c) */
typedef uint8_t (*ferry_read_fn)(uint32_t address);
typedef void (*ferry_write_fn)(uint32_t address, uint8_t value);
typedef uint32_t (*ferry_time_fn)(void);
void ferry_set_access(ferry_read_fn read, ferry_write_fn write, ferry_time_fn time);

/* Bring-up */
uint32_t ferry_kcal(uint32_t reference_hz);
uint32_t ferry_reftimeout(uint32_t reference_hz, uint32_t bus_hz);
int ferry_reset(uint32_t reftimeout, uint32_t budget_us);
int ferry_set_kcal(uint32_t kcal);
int ferry_start(void);
int ferry_wait_lock(uint32_t budget_us);
int ferry_bring_up(uint32_t reference_hz, uint32_t bus_hz, uint32_t budget_us);

/* Lock upkeep */
int ferry_relock(uint32_t reference_hz, uint32_t bus_hz, uint32_t budget_us);
int ferry_service(uint32_t budget_us);

const char *ferry_result_name(int result);

#endif
