/* PLL register map and bring-up interface */
#ifndef PLL_H
#define PLL_H

#include <stdbool.h>
#include <stdint.h>

/* Register addresses */
#define PLL_REG_CTRL    0u
#define PLL_REG_DIV     1u
#define PLL_REG_STATUS  2u
#define PLL_REG_BAND    3u
#define PLL_REG_ICP     4u

/* CTRL bits */
#define PLL_CTRL_START          0x01u
#define PLL_CTRL_AUTO_RECAL     0x02u
#define PLL_CTRL_BAND_OVERRIDE  0x04u
#define PLL_CTRL_ICP_OVERRIDE   0x08u
#define PLL_CTRL_VMODE          0x10u

/* STATUS bits */
#define PLL_STATUS_LOCK         0x01u
#define PLL_STATUS_LOST         0x02u
#define PLL_STATUS_CAL_BUSY     0x04u
#define PLL_STATUS_CAL_FAIL     0x08u
#define PLL_STATUS_EDGE         0x10u
#define PLL_STATUS_STATE_SHIFT  5u
#define PLL_STATUS_STATE_MASK   0xe0u

#define PLL_DIV_MASK   0x07u
#define PLL_CODE_MASK  0x0fu

#define PLL_N_MIN  8u
#define PLL_N_MAX  15u

/* Reset timing, in reference cycles */
#define PLL_RESET_HOLD     4u
#define PLL_RESET_RELEASE  4u

/* A lock in band 0 or 15 with edge set is reported about 2870 cycles after
 * start in the worst case (bias wait, six counts, up to 500 cycles to the
 * first lock, then the logic's 2048-cycle hold), so 512 polls at 8 cycles
 * each leave about 1200 cycles to spare. */
#ifndef PLL_POLL_LIMIT
#define PLL_POLL_LIMIT  512u
#endif
#define PLL_POLL_GAP    6u

/* Return codes */
#define PLL_OK            0
#define PLL_ERR_N_RANGE   1
#define PLL_ERR_CAL_FAIL  2
#define PLL_ERR_TIMEOUT   3
#define PLL_ERR_MODE      4

struct pll_report {
    uint8_t status;    /* last STATUS read */
    uint8_t band;      /* BAND read after the poll ended */
    unsigned polls;    /* STATUS reads made */
};

int pll_bringup(unsigned n, bool auto_recal, bool vmode, struct pll_report *report);

#endif
