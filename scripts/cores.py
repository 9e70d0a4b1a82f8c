#!/usr/bin/env python3
"""Print how many cores this process may use: its affinity, capped by any cgroup cpu quota."""
import math
import os
from pathlib import Path


def quota_cores():
    # cgroup v2, then v1
    v2 = Path("/sys/fs/cgroup/cpu.max")
    if v2.is_file():
        quota, period = v2.read_text().split()[:2]
        if quota != "max":
            return int(quota) / int(period)
    v1 = Path("/sys/fs/cgroup/cpu")
    quota_file, period_file = v1 / "cpu.cfs_quota_us", v1 / "cpu.cfs_period_us"
    if quota_file.is_file() and period_file.is_file():
        quota = int(quota_file.read_text())
        if quota > 0:
            return quota / int(period_file.read_text())
    return None


def main():
    cores = len(os.sched_getaffinity(0))
    quota = quota_cores()
    if quota is not None:
        cores = min(cores, max(1, math.floor(quota)))
    print(cores)


if __name__ == "__main__":
    main()
