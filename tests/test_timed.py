"""scripts/timed, which prints each build step's wall and CPU time."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

TIMED = Path(__file__).parent.parent / "scripts" / "timed"
LINE = re.compile(r"^time: (\S+) (\d+) s wall, (\d+) s CPU, exit (\d+)$", re.M)


def timed(*command):
    done = subprocess.run([str(TIMED), "step", *command], capture_output=True, text=True)
    found = LINE.findall(done.stdout)
    assert len(found) == 1, done.stdout
    name, wall, cpu, status = found[0]
    return done.returncode, int(wall), int(cpu), int(status)


def test_exit_status_is_kept():
    assert timed("sh", "-c", "exit 3") == (3, 0, 0, 3)


def test_a_missing_command_fails():
    status, _, _, printed = timed("no-such-command-of-diggmid")
    assert status == printed == 127


def test_a_childs_cpu_time_is_counted():
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 2.2: pass"
    status, wall, cpu, _ = timed(sys.executable, "-c", burn)
    assert status == 0
    assert cpu == 2
    assert wall >= 2


@pytest.mark.parametrize("seconds, shown", [(1.4, 1), (1.6, 2)])
def test_wall_time_is_rounded_to_the_second(seconds, shown):
    assert timed("sleep", str(seconds))[1] == shown
