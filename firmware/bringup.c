/* PLL bring-up over the register bus */
#include "pll.h"
#include "platform.h"

int pll_bringup(unsigned n, bool auto_recal, bool vmode, struct pll_report *report)
{
    struct pll_report local = {0, 0, 0};
    struct pll_report *out = report ? report : &local;
    uint8_t ctrl = PLL_CTRL_START;
    uint8_t status = 0;
    int result = PLL_ERR_TIMEOUT;

    *out = local;
    if (n < PLL_N_MIN || n > PLL_N_MAX)
        return PLL_ERR_N_RANGE;

    /* reset */
    pll_reset(0);
    wait_cycles(PLL_RESET_HOLD);
    pll_reset(1);
    wait_cycles(PLL_RESET_RELEASE);

    /* divider, then start; the logic copies n at start */
    bus_write(PLL_REG_DIV, (uint8_t)((n - PLL_N_MIN) & PLL_DIV_MASK));
    if (auto_recal)
        ctrl |= PLL_CTRL_AUTO_RECAL;
    if (vmode)
        ctrl |= PLL_CTRL_VMODE;
    bus_write(PLL_REG_CTRL, ctrl);

    /* The logic takes vmode only while the loop is open, so read back the mode in use. */
    if (vmode && !(bus_read(PLL_REG_CTRL) & PLL_CTRL_VMODE))
        result = PLL_ERR_MODE;

    /* poll; cal_fail is tested first so that a failed calibration never reads as lock */
    while (result != PLL_ERR_MODE && out->polls < PLL_POLL_LIMIT) {
        status = bus_read(PLL_REG_STATUS);
        out->polls++;
        if (status & PLL_STATUS_CAL_FAIL) {
            result = PLL_ERR_CAL_FAIL;
            break;
        }
        if (status & PLL_STATUS_LOCK) {
            result = PLL_OK;
            break;
        }
        wait_cycles(PLL_POLL_GAP);
    }
    out->status = status;

    out->band = (uint8_t)(bus_read(PLL_REG_BAND) & PLL_CODE_MASK);
    return result;
}
