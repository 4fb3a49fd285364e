/* Trisco driver test through Verilator DPI */
#include <stdint.h>
#include <stdio.h>

#include "Vtrisco_logic_tb__Dpi.h"
#include "apb_master.h"
#include "trisco_driver.h"
#include "trisco_regs.h"

#define PAUSE_CYCLES 25
#define EVENT_POLLS 200

static int started;
static int failures;

/* Bus for the driver */
static void bus_pause(void *context)
{
    (void)context;
    apb_master_pause(PAUSE_CYCLES);
}

static const struct trisco_bus bus = { apb_master_read, apb_master_write, bus_pause, NULL };

/* Record one check */
static void check(int ok, const char *name)
{
    if (!ok) {
        failures++;
        printf("  FAIL %s\n", name);
    }
}

static void expect(int result, int wanted, const char *name)
{
    if (result != wanted) {
        failures++;
        printf("  FAIL %s: %s, expected %s\n", name, trisco_error_name(result), trisco_error_name(wanted));
    }
}

/* Reset the logic and the analog side */
static void restart(void)
{
    sim_reference(1);
    sim_dco(1);
    sim_drift(0.0);
    sim_reset(1);
    apb_master_pause(4);
    sim_reset(0);
    apb_master_pause(4);
}

/* Read a register straight after reset, 0xFFFFFFFF on a bus error */
static uint32_t reset_word(uint32_t offset)
{
    uint32_t value;
    return apb_master_read(NULL, offset, &value) ? 0xFFFFFFFFu : value;
}

/* Wait for the irq pin, at most EVENT_POLLS pauses */
static int wait_irq(void)
{
    for (int i = 0; i < EVENT_POLLS; i++) {
        if (sim_irq())
            return 1;
        apb_master_pause(PAUSE_CYCLES);
    }
    return 0;
}

static void driver_main(void)
{
    struct trisco device;
    struct trisco_config config;
    struct trisco_config retry;
    struct trisco_codes codes;
    uint32_t events;
    int result;

    printf("driver: defaults equal the register reset values\n");
    restart();
    trisco_default_config(&config);
    check(reset_word(TRISCO_BAND) == config.band, "BAND");
    check(reset_word(TRISCO_ACQ_COEF) == config.acq_coef, "ACQ_COEF");
    check(reset_word(TRISCO_BB_COEF) == config.bb_coef, "BB_COEF");
    check(reset_word(TRISCO_GEARS) == config.gears, "GEARS");
    check(reset_word(TRISCO_REVERSALS) == config.reversals, "REVERSALS");
    check(reset_word(TRISCO_LOCK_CFG) == config.lock_cfg, "LOCK_CFG");
    check(!!(reset_word(TRISCO_CTRL) & TRISCO_CTRL_SEARCH_EN) == config.search, "CTRL search");
    check(!!(reset_word(TRISCO_CTRL) & TRISCO_CTRL_RECENTRE_EN) == config.recentre, "CTRL re-centring");

    printf("driver: power up and lock\n");
    restart();
    expect(trisco_open(&device, &bus), TRISCO_OK, "ID");
    trisco_default_config(&config);
    expect(trisco_power_up(&device, &config), TRISCO_OK, "power up");
    check(trisco_locked(&device) == 1, "locked after power up");
    check(sim_lock(), "lock pin high");
    expect(trisco_read_codes(&device, &codes), TRISCO_OK, "codes fresh in lock");
    printf("driver: band %u, acq %u, dac %u, state %u\n", codes.band, codes.acq, codes.dac, codes.state);
    check(wait_irq(), "irq on lock");
    expect(trisco_service_irq(&device, &events), TRISCO_OK, "IRQ read");
    if (events != TRISCO_IRQ_LOCK_CHANGE)
        printf("driver: IRQ %02x\n", (unsigned)events);
    check(events == TRISCO_IRQ_LOCK_CHANGE, "lock change alone pending");
    check(!sim_irq(), "irq falls once serviced");

    printf("driver: reference lost in lock\n");
    sim_reference(0);
    check(wait_irq(), "irq on the lost reference");
    expect(trisco_service_irq(&device, &events), TRISCO_OK, "IRQ read");
    check((events & TRISCO_IRQ_REF_LOST) != 0, "REF_LOST pending");
    check(trisco_locked(&device) == 0, "lock low without a reference");
    expect(trisco_read_codes(&device, &codes), TRISCO_ERR_STALE, "codes stale without a reference");
    sim_reference(1);
    expect(trisco_recover(&device), TRISCO_OK, "recovery");
    check(trisco_locked(&device) == 1, "locked after recovery");

    printf("driver: reference lost for good\n");
    sim_reference(0);
    check(wait_irq(), "irq on the lost reference");
    expect(trisco_service_irq(&device, &events), TRISCO_OK, "IRQ read");
    device.config.lock_polls = 20;
    expect(trisco_recover(&device), TRISCO_ERR_NO_REF, "recovery gives up without a reference");

    printf("driver: band search that cannot succeed\n");
    restart();
    sim_drift(sim_band_fail_drift());
    expect(trisco_open(&device, &bus), TRISCO_OK, "ID");
    result = trisco_power_up(&device, &config);
    expect(result, TRISCO_ERR_BAND_FAIL, "power up with every band out of reach");
    check(device.fail_cause == (unsigned)sim_band_fail_cause(), "cause is the range end on the side of the offset");
    check(trisco_locked(&device) == 0, "no lock");
    check((device.ctrl & TRISCO_CTRL_ENABLE) == 0 && (device.ctrl & TRISCO_CTRL_BIAS_EN), "loop left disabled, bias on");

    printf("driver: retry with a fixed band after the failed search\n");
    sim_drift(0.0);
    retry = config;
    retry.search = 0;
    retry.band = 7;
    expect(trisco_power_up(&device, &retry), TRISCO_OK, "power up at band 7 after the failed search");
    check(trisco_locked(&device) == 1, "locked at the fixed band");
    expect(trisco_read_codes(&device, &codes), TRISCO_OK, "codes fresh after the retry");
    check(codes.band == 7, "band 7 kept");

    printf("driver: power up without a reference\n");
    restart();
    sim_reference(0);
    expect(trisco_open(&device, &bus), TRISCO_OK, "ID");
    expect(trisco_power_up(&device, &config), TRISCO_ERR_NO_REF, "power up without a reference");
    sim_reference(1);
    device.config.lock_polls = config.lock_polls;
    expect(trisco_recover(&device), TRISCO_OK, "lock once the reference arrives");

    printf("driver: DCO stops in lock\n");
    expect(trisco_service_irq(&device, &events), TRISCO_OK, "IRQ read");
    sim_dco(0);
    check(wait_irq(), "irq on the dead DCO");
    expect(trisco_service_irq(&device, &events), TRISCO_OK, "IRQ read");
    check((events & TRISCO_IRQ_DCO_DEAD) != 0, "DCO_DEAD pending");
    check(trisco_locked(&device) == 0, "lock low with the DCO stopped");

    printf("driver_failures %d\n", failures);
    fflush(stdout);
}

/* Advance the bus by one pclk edge */
void driver_cycle(int prdata, svBit pready, svBit pslverr, svBit *psel, svBit *penable, svBit *pwrite,
                  int *paddr, int *pwdata, svBit *finished)
{
    struct apb_pins pins;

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
