/* Register access and clock through host hooks */
#include <stddef.h>

#include "ferry_driver.h"

static ferry_read_fn read_hook;
static ferry_write_fn write_hook;
static ferry_time_fn time_hook;

void ferry_set_access(ferry_read_fn read, ferry_write_fn write, ferry_time_fn time)
{
    read_hook = read;
    write_hook = write;
    time_hook = time;
}

/* Read zero unless every hook is set, so the ID check fails before any wait */
uint8_t reg_read(uint32_t address)
{
    if (read_hook == NULL || write_hook == NULL || time_hook == NULL)
        return 0u;
    return read_hook(address);
}

void reg_write(uint32_t address, uint8_t value)
{
    if (write_hook != NULL)
        write_hook(address, value);
}

uint32_t ferry_time_us(void)
{
    return time_hook != NULL ? time_hook() : 0u;
}
