/* Platform layer for the d_cosim harness: the bring-up code runs as a
 * coroutine that the bus master resumes once per rising edge of ref. */
#define _XOPEN_SOURCE 700

#include <stdint.h>
#include <string.h>
#include <ucontext.h>

#include "pll.h"
#include "platform.h"

#define STACK_BYTES 65536

static ucontext_t host_context;
static ucontext_t firmware_context;
static unsigned char firmware_stack[STACK_BYTES];

static struct {
    int started;
    int finished;
    unsigned n;
    int auto_recal;
    int vmode;
    int result;
    int rst_n;
    int addr;
    int wdata;
    int we;
    int re;
    int rdata;
    int lock_seen;
} harness;

/* one reference cycle */
static void yield_cycle(void)
{
    swapcontext(&firmware_context, &host_context);
}

void bus_write(uint8_t addr, uint8_t data)
{
    harness.addr = addr;
    harness.wdata = data;
    harness.we = 1;
    yield_cycle();
    harness.we = 0;
}

/* bus_rdata is loaded at the edge that ends the request cycle, so the data
 * is seen one edge later and a read takes two cycles */
uint8_t bus_read(uint8_t addr)
{
    harness.addr = addr;
    harness.re = 1;
    yield_cycle();
    harness.re = 0;
    yield_cycle();
    if (addr == PLL_REG_STATUS && (harness.rdata & PLL_STATUS_LOCK))
        harness.lock_seen = 1;
    return (uint8_t)harness.rdata;
}

void pll_reset(int level)
{
    harness.rst_n = level ? 1 : 0;
    yield_cycle();
}

void wait_cycles(unsigned cycles)
{
    while (cycles--)
        yield_cycle();
}

static void firmware_main(void)
{
    harness.result = pll_bringup(harness.n, harness.auto_recal != 0, harness.vmode != 0, 0);
    harness.finished = 1;
}

/* DPI: called from an initial block, so every new simulation starts clean */
void fw_init(void)
{
    memset(&harness, 0, sizeof harness);
}

/* DPI: one call per rising edge of ref */
void fw_step(int req, int auto_recal, int rdata,
             int *rst_n, int *addr, int *wdata, int *we, int *re,
             int *done, int *fail, int *lock_seen)
{
    harness.rdata = rdata & 0xff;

    if (!harness.started) {
        harness.started = 1;
        harness.n = PLL_N_MIN + ((unsigned)req & PLL_DIV_MASK);
        harness.auto_recal = auto_recal;
        harness.vmode = (req >> 3) & 1;
        getcontext(&firmware_context);
        firmware_context.uc_stack.ss_sp = firmware_stack;
        firmware_context.uc_stack.ss_size = sizeof firmware_stack;
        firmware_context.uc_link = &host_context;
        makecontext(&firmware_context, firmware_main, 0);
    }
    if (!harness.finished)
        swapcontext(&host_context, &firmware_context);

    *rst_n = harness.rst_n;
    *addr = harness.addr;
    *wdata = harness.wdata;
    *we = harness.we;
    *re = harness.re;
    *done = harness.finished;
    *fail = harness.finished && harness.result != PLL_OK;
    *lock_seen = harness.lock_seen;
}
