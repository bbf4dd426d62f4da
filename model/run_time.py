"""Bench run time"""

import argparse
import os
import time


def cpu_seconds():
    """CPU seconds of this process and every child it has waited for"""
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


class RunTime:
    def __init__(self, name, clock=time.monotonic, cpu=cpu_seconds):
        self.name = name
        self.clock = clock
        self.cpu = cpu
        self.wall_start = clock()
        self.cpu_start = cpu()

    def minutes(self):
        """Wall and CPU minutes since the start"""
        wall = self.clock() - self.wall_start
        used = self.cpu() - self.cpu_start
        if wall < 0 or used < 0:
            raise ValueError("run time went backwards")
        return wall / 60, used / 60

    def line(self):
        wall, used = self.minutes()
        return f"run time of {self.name}: wall {wall:.2f} min, cpu {used:.2f} min"

    def report(self):
        print(self.line(), flush=True)


def timed(name, work, *arguments):
    """Run work(*arguments) and print its run time, also when it fails"""
    timer = RunTime(name)
    try:
        return work(*arguments)
    finally:
        timer.report()


def job_count(description, argv=None):
    """ngspice runs a bench starts at once, from its --jobs argument (default 1)

    signoff already starts one bench run a core, so a whole run passes 1 and the machine's load stays
    near its core count; a run while designing may pass more.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each (default 1)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    return arguments.jobs
