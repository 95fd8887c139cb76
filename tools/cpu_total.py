"""Run a command and print the CPU time that it and every process under it used."""

import resource
import subprocess
import sys


def children_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(command):
    before = children_cpu_s()
    status = subprocess.call(command)
    return status, children_cpu_s() - before


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: cpu_total.py COMMAND [ARG ...]")
    status, cpu_s = run(sys.argv[1:])
    print(f"CPU time of '{' '.join(sys.argv[1:])}': {cpu_s / 60:.1f} CPU-minutes (exit {status})")
    sys.exit(status)


if __name__ == "__main__":
    main()
