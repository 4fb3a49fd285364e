/* APB master for the C driver */
#ifndef APB_MASTER_H
#define APB_MASTER_H

#include <stdint.h>

struct apb_pins {
    int psel;
    int penable;
    int pwrite;
    uint32_t paddr;
    uint32_t pwdata;
    int finished;
};

void apb_master_start(void (*body)(void));
void apb_master_cycle(uint32_t prdata, int pready, int pslverr, struct apb_pins *pins);
void apb_master_pause(int cycles);
int apb_master_read(void *context, uint32_t offset, uint32_t *value);
int apb_master_write(void *context, uint32_t offset, uint32_t value);

#endif
