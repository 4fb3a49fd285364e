/* APB master for the C driver */
#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "apb_master.h"

#define STACK_BYTES (1 << 18)
#define ACCESS_LIMIT 1000

enum request_kind { REQUEST_NONE, REQUEST_READ, REQUEST_WRITE, REQUEST_PAUSE, REQUEST_DONE };
enum phase { PHASE_IDLE, PHASE_START, PHASE_SETUP, PHASE_ACCESS, PHASE_PAUSE, PHASE_DONE };

struct request {
    enum request_kind kind;
    uint32_t offset;
    uint32_t data;
    int error;
    int cycles;
};

static ucontext_t simulator_context;
static ucontext_t driver_context;
static void (*driver_body)(void);
static struct request request;
static enum phase phase = PHASE_IDLE;
static int waits;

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
int apb_master_read(void *context, uint32_t offset, uint32_t *value)
{
    (void)context;
    request.kind = REQUEST_READ;
    request.offset = offset;
    to_simulator();
    *value = request.data;
    return request.error;
}

int apb_master_write(void *context, uint32_t offset, uint32_t value)
{
    (void)context;
    request.kind = REQUEST_WRITE;
    request.offset = offset;
    request.data = value;
    to_simulator();
    return request.error;
}

void apb_master_pause(int cycles)
{
    request.kind = REQUEST_PAUSE;
    request.cycles = cycles;
    to_simulator();
}

/* Run the body, then hold the bus idle */
static void driver_entry(void)
{
    driver_body();
    for (;;) {
        request.kind = REQUEST_DONE;
        to_simulator();
    }
}

/* Give the body its own stack, entered on the next edge */
void apb_master_start(void (*body)(void))
{
    driver_body = body;
    getcontext(&driver_context);
    driver_context.uc_stack.ss_sp = malloc(STACK_BYTES);
    driver_context.uc_stack.ss_size = STACK_BYTES;
    driver_context.uc_link = NULL;
    makecontext(&driver_context, driver_entry, 0);
    phase = PHASE_START;
}

/* Advance the bus by one pclk edge */
void apb_master_cycle(uint32_t prdata, int pready, int pslverr, struct apb_pins *pins)
{
    switch (phase) {
    case PHASE_START:
        to_driver();
        break;
    case PHASE_SETUP:
        phase = PHASE_ACCESS;
        waits = 0;
        break;
    case PHASE_ACCESS:
        if (pready) {
            request.data = prdata;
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

    pins->psel = phase == PHASE_SETUP || phase == PHASE_ACCESS;
    pins->penable = phase == PHASE_ACCESS;
    pins->pwrite = request.kind == REQUEST_WRITE;
    pins->paddr = request.offset;
    pins->pwdata = request.data;
    pins->finished = phase == PHASE_DONE;
}
