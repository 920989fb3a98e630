/* ---------------------------------------------------------------------------------------------------------------
 * yl_hal.h   the SoC's bus and wait functions
 * --------------------------------------------------------------------------------------------------------------- */
#ifndef YL_HAL_H
#define YL_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* One APB write; returns 0, or 1 when the block answered pslverr (the write was refused and changed nothing). */
int yl_apb_write(uint32_t addr, uint32_t data);

/* One APB read. */
uint32_t yl_apb_read(uint32_t addr);

/* Wait n cycles of the block's clock (the reference, 50 MHz: 20 ns a cycle). */
void yl_wait_cycles(uint32_t n);

#ifdef __cplusplus
}
#endif

#endif /* YL_HAL_H */
