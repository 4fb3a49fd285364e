/* Trisco bring-up driver */
#ifndef TRISCO_DRIVER_H
#define TRISCO_DRIVER_H

#include <stdint.h>

/* Results */
#define TRISCO_OK               0
#define TRISCO_ERR_BUS         -1
#define TRISCO_ERR_ID          -2
#define TRISCO_ERR_NO_REF     -3
#define TRISCO_ERR_BAND_FAIL   -4
#define TRISCO_ERR_NO_LOCK     -5
#define TRISCO_ERR_STALE       -6

/* Register access, supplied by the platform
 * read and write return non-zero on a slave error or a bus that never
 * answered. pause waits one poll interval. */
struct trisco_bus {
    int (*read)(void *context, uint32_t offset, uint32_t *value);
    int (*write)(void *context, uint32_t offset, uint32_t value);
    void (*pause)(void *context);
    void *context;
};

struct trisco_config {
    int search;              /* band search, or band when 0 */
    int recentre;            /* re-centring in lock */
    uint32_t band;
    uint32_t acq_coef;       /* ACQ_COEF word */
    uint32_t bb_coef;        /* BB_COEF word */
    uint32_t gears;          /* GEARS word, dwell of each gear */
    uint32_t reversals;      /* REVERSALS word */
    uint32_t lock_cfg;       /* LOCK_CFG word */
    unsigned pending_polls;  /* polls for the posted write to land */
    unsigned lock_polls;     /* polls for lock or a band failure */
};

struct trisco_codes {
    unsigned band;
    unsigned acq;
    unsigned dac;
    unsigned trim;
    unsigned gear;
    unsigned beta;
    unsigned state;
    uint32_t integ;
};

struct trisco {
    const struct trisco_bus *bus;
    struct trisco_config config;
    uint32_t ctrl;
    unsigned fail_cause;
    uint32_t events;
};

void trisco_default_config(struct trisco_config *config);
int trisco_open(struct trisco *device, const struct trisco_bus *bus);
int trisco_power_up(struct trisco *device, const struct trisco_config *config);
int trisco_locked(struct trisco *device);
int trisco_read_codes(struct trisco *device, struct trisco_codes *codes);
int trisco_service_irq(struct trisco *device, uint32_t *events);
int trisco_recover(struct trisco *device);
int trisco_disable(struct trisco *device);
const char *trisco_error_name(int error);

#endif
