/* Host mock of the platform layer: logs every access and answers STATUS
 * reads from a script given on the command line. */
#include <errno.h>
#include <stdio.h>
#include <stdlib.h>

#include "pll.h"
#include "platform.h"

static unsigned long *status_script;
static int status_count;
static int status_next;
static unsigned long band_answer;

void bus_write(uint8_t addr, uint8_t data)
{
    printf("write %u %02x\n", addr, data);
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
    unsigned long n, auto_recal;
    struct pll_report report;
    int result;

    if (argc < 5) {
        fprintf(stderr, "usage: %s N AUTO_RECAL BAND STATUS...\n", argv[0]);
        return 2;
    }
    status_count = argc - 4;
    status_script = calloc((size_t)status_count, sizeof *status_script);
    if (!status_script)
        return 2;
    if (!parse(argv[1], 255, &n) || !parse(argv[2], 1, &auto_recal)
        || !parse(argv[3], 255, &band_answer)) {
        fprintf(stderr, "bad argument\n");
        return 2;
    }
    for (int i = 0; i < status_count; i++) {
        if (!parse(argv[4 + i], 255, &status_script[i])) {
            fprintf(stderr, "bad status value: %s\n", argv[4 + i]);
            return 2;
        }
    }

    result = pll_bringup((unsigned)n, auto_recal != 0, &report);
    printf("return %d band %u status %02x polls %u\n",
           result, report.band, report.status, report.polls);
    free(status_script);
    return 0;
}
