/* Platform layer under the bring-up code */
#ifndef PLATFORM_H
#define PLATFORM_H

#include <stdint.h>

void bus_write(uint8_t addr, uint8_t data);
uint8_t bus_read(uint8_t addr);
void pll_reset(int level);
void wait_cycles(unsigned cycles);

#endif
