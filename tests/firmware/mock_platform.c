/* Host mock of the platform layer: logs every access and answers STATUS
 * reads from a script given on the command line. CTRL reads return the last
 * CTRL write without start, less the bits of an optional -k mask that the
 * logic is to refuse. */
#include <errno.h>
#include <stdio.h>
#include <stdlib.h>

#include "pll.h"
#include "platform.h"

static unsigned long *status_script;
static int status_count;
static int status_next;
static unsigned long band_answer;
static unsigned long ctrl_held;
static unsigned long ctrl_refused;

void bus_write(uint8_t addr, uint8_t data)
{
    printf("write %u %02x\n", addr, data);
    if (addr == PLL_REG_CTRL)
        ctrl_held = data & ~(PLL_CTRL_START | ctrl_refused);
}

uint8_t bus_read(uint8_t addr)
{
    unsigned long value = 0;

    if (addr == PLL_REG_STATUS) {
        value = status_script[status_next];
        if (status_next < status_count - 1)
            status_next++;
    } else if (addr == PLL_REG_BAND) {
        value = band_answer;
    } else if (addr == PLL_REG_CTRL) {
        value = ctrl_held;
    }
    printf("read %u %02lx\n", addr, value);
    return (uint8_t)value;
}

void pll_reset(int level)
{
    printf("reset %d\n", level);
}

void wait_cycles(unsigned cycles)
{
    printf("wait %u\n", cycles);
}

static int parse(const char *text, unsigned long limit, unsigned long *value)
{
    char *end;

    errno = 0;
    *value = strtoul(text, &end, 0);
    return errno == 0 && end != text && *end == '\0' && *value <= limit;
}

int main(int argc, char **argv)
{
    unsigned long n, auto_recal, vmode;
    struct pll_report report;
    int result;
    int first = 1;

    if (argc > 2 && argv[1][0] == '-' && argv[1][1] == 'k' && argv[1][2] == '\0') {
        if (!parse(argv[2], 255, &ctrl_refused)) {
            fprintf(stderr, "bad mask\n");
            return 2;
        }
        first = 3;
    }
    if (argc < first + 5) {
        fprintf(stderr, "usage: %s [-k MASK] N AUTO_RECAL VMODE BAND STATUS...\n", argv[0]);
        return 2;
    }
    status_count = argc - first - 4;
    status_script = calloc((size_t)status_count, sizeof *status_script);
    if (!status_script)
        return 2;
    if (!parse(argv[first], 255, &n) || !parse(argv[first + 1], 1, &auto_recal)
        || !parse(argv[first + 2], 1, &vmode) || !parse(argv[first + 3], 255, &band_answer)) {
        fprintf(stderr, "bad argument\n");
        return 2;
    }
    for (int i = 0; i < status_count; i++) {
        if (!parse(argv[first + 4 + i], 255, &status_script[i])) {
            fprintf(stderr, "bad status value: %s\n", argv[first + 4 + i]);
            return 2;
        }
    }

    result = pll_bringup((unsigned)n, auto_recal != 0, vmode != 0, &report);
    printf("return %d band %u status %02x polls %u\n",
           result, report.band, report.status, report.polls);
    free(status_script);
    return 0;
}
