/* C driver on the loop model's APB bus */
#include <stdint.h>
#include <stdio.h>

#include "Vloop_harness__Dpi.h"
#include "apb_master.h"
#include "trisco_driver.h"

#define PAUSE_CYCLES 100

static int started;
static unsigned long cycle;

/* Bus for the driver, writes printed */
static int bus_write(void *context, uint32_t offset, uint32_t value)
{
    printf("driver: pclk %lu write %02x %08x\n", cycle, (unsigned)offset, (unsigned)value);
    return apb_master_write(context, offset, value);
}

static void bus_pause(void *context)
{
    (void)context;
    apb_master_pause(PAUSE_CYCLES);
}

static const struct trisco_bus bus = { apb_master_read, bus_write, bus_pause, NULL };

/* Open the device and start it with the driver's defaults */
static void driver_main(void)
{
    struct trisco device;
    struct trisco_config config;
    int result;

    result = trisco_open(&device, &bus);
    printf("driver: open %s\n", trisco_error_name(result));
    if (result == TRISCO_OK) {
        trisco_default_config(&config);
        result = trisco_power_up(&device, &config);
        printf("driver: power up %s at pclk %lu\n", trisco_error_name(result), cycle);
    }
    fflush(stdout);
}

/* Advance the bus by one pclk edge */
void model_driver_cycle(int prdata, svBit pready, svBit pslverr, svBit *psel, svBit *penable, svBit *pwrite,
                        int *paddr, int *pwdata, svBit *finished)
{
    struct apb_pins pins;

    cycle++;
    if (!started) {
        started = 1;
        apb_master_start(driver_main);
    }
    apb_master_cycle((uint32_t)prdata, pready, pslverr, &pins);

    *psel = pins.psel;
    *penable = pins.penable;
    *pwrite = pins.pwrite;
    *paddr = (int)pins.paddr;
    *pwdata = (int)pins.pwdata;
    *finished = pins.finished;
}
