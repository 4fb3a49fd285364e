/* C driver on the loop model's APB bus */
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "Vloop_harness__Dpi.h"
#include "trisco_driver.h"

#define STACK_BYTES (1 << 18)
#define ACCESS_LIMIT 1000
#define PAUSE_CYCLES 100

enum request_kind { REQUEST_NONE, REQUEST_READ, REQUEST_WRITE, REQUEST_PAUSE, REQUEST_DONE };
enum phase { PHASE_IDLE, PHASE_SETUP, PHASE_ACCESS, PHASE_PAUSE, PHASE_DONE };

struct request {
    enum request_kind kind;
    uint32_t offset;
    uint32_t data;
    int error;
    int cycles;
};

static ucontext_t simulator_context;
static ucontext_t driver_context;
static struct request request;
static enum phase phase = PHASE_IDLE;
static int started;
static int waits;
static unsigned long cycle;

/* Switch between the simulator and the driver */
static void to_simulator(void)
{
    swapcontext(&driver_context, &simulator_context);
}

static void to_driver(void)
{
    swapcontext(&simulator_context, &driver_context);
    switch (request.kind) {
    case REQUEST_READ:
    case REQUEST_WRITE: phase = PHASE_SETUP; break;
    case REQUEST_PAUSE: phase = PHASE_PAUSE; break;
    case REQUEST_DONE: phase = PHASE_DONE; break;
    default: phase = PHASE_IDLE; break;
    }
}

/* Bus for the driver */
static int bus_read(void *context, uint32_t offset, uint32_t *value)
{
    (void)context;
    request.kind = REQUEST_READ;
    request.offset = offset;
    to_simulator();
    *value = request.data;
    return request.error;
}

static int bus_write(void *context, uint32_t offset, uint32_t value)
{
    (void)context;
    request.kind = REQUEST_WRITE;
    request.offset = offset;
    request.data = value;
    printf("driver: pclk %lu write %02x %08x\n", cycle, (unsigned)offset, (unsigned)value);
    to_simulator();
    return request.error;
}

static void bus_pause(void *context)
{
    (void)context;
    request.kind = REQUEST_PAUSE;
    request.cycles = PAUSE_CYCLES;
    to_simulator();
}

static const struct trisco_bus bus = { bus_read, bus_write, bus_pause, NULL };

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

static void driver_entry(void)
{
    driver_main();
    for (;;) {
        request.kind = REQUEST_DONE;
        to_simulator();
    }
}

/* Advance the bus by one pclk edge */
void model_driver_cycle(int prdata, svBit pready, svBit pslverr, svBit *psel, svBit *penable, svBit *pwrite,
                        int *paddr, int *pwdata, svBit *finished)
{
    cycle++;
    if (!started) {
        started = 1;
        getcontext(&driver_context);
        driver_context.uc_stack.ss_sp = malloc(STACK_BYTES);
        driver_context.uc_stack.ss_size = STACK_BYTES;
        driver_context.uc_link = NULL;
        makecontext(&driver_context, driver_entry, 0);
        to_driver();
    } else {
        switch (phase) {
        case PHASE_SETUP:
            phase = PHASE_ACCESS;
            waits = 0;
            break;
        case PHASE_ACCESS:
            if (pready) {
                request.data = (uint32_t)prdata;
                request.error = pslverr ? 1 : 0;
                to_driver();
            } else if (++waits > ACCESS_LIMIT) {
                printf("driver: no pready within %d cycles\n", ACCESS_LIMIT);
                request.error = 2;
                to_driver();
            }
            break;
        case PHASE_PAUSE:
            if (--request.cycles <= 0)
                to_driver();
            break;
        default:
            break;
        }
    }

    *psel = phase == PHASE_SETUP || phase == PHASE_ACCESS;
    *penable = phase == PHASE_ACCESS;
    *pwrite = request.kind == REQUEST_WRITE;
    *paddr = (int)request.offset;
    *pwdata = (int)request.data;
    *finished = phase == PHASE_DONE;
}
