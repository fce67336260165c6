/* Register access through host hooks */
#include <stddef.h>

#include "ferry_driver.h"

static ferry_read_fn read_hook;
static ferry_write_fn write_hook;

void ferry_set_access(ferry_read_fn read, ferry_write_fn write)
{
    read_hook = read;
    write_hook = write;
}

/* Read zero with no hook set, so the ID check fails */
uint8_t reg_read(uint32_t address)
{
    return read_hook != NULL ? read_hook(address) : 0u;
}

void reg_write(uint32_t address, uint8_t value)
{
    if (write_hook != NULL)
        write_hook(address, value);
}
