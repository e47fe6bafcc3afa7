import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_cpu  # noqa: E402


def report(log):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_cpu.py"), "report", str(log)],
                          capture_output=True, text=True)


def test_run_folders_group_by_configuration_and_bench():
    assert bench_cpu.bench_of("/ci/build/signoff/righolt/spec/offset/tt_fast_1.0_sample_6") == "righolt offset"
    assert bench_cpu.bench_of("/ci/build/signoff/righolt_core/spec/loop/ss_cold_fast_0.0") == "righolt_core loop"
    assert bench_cpu.bench_of("/tmp/scratch").startswith("elsewhere")
    fault = "/ci/build/signoff/righolt/faults/fast_reference_fingers/run/spec/stack/tt_fast_1"
    assert bench_cpu.bench_of(fault) == "righolt fault fast_reference_fingers stack"


def test_only_simulators_below_the_watched_process_count():
    # 10 started the watched run; 20 is a simulator of another command
    parents = {10: 1, 11: 10, 12: 11, 20: 1, 30: 30}
    assert bench_cpu.descends(12, 10, parents)
    assert bench_cpu.descends(10, 10, parents)
    assert not bench_cpu.descends(20, 10, parents)
    assert not bench_cpu.descends(30, 10, parents)
    assert not bench_cpu.descends(99, 10, parents)


def test_report_adds_runs_of_one_bench(tmp_path):
    log = tmp_path / "cpu.log"
    log.write_text("30.00\t/b/righolt/spec/sfdr/tt\n90.00\t/b/righolt/spec/sfdr/ss_cold\n6.00\t/b/righolt/spec/pd/ff_hot\n")
    result = report(log)
    assert result.returncode == 0
    rows = {line.split()[1]: line.split() for line in result.stdout.splitlines() if line.startswith("righolt ")}
    assert rows["sfdr"][2:5] == ["2", "2.0", "60"]
    assert rows["pd"][2:5] == ["1", "0.1", "6"]
    assert "all simulator runs" in result.stdout.splitlines()[-1]


def test_report_fails_on_a_garbled_line(tmp_path):
    log = tmp_path / "cpu.log"
    log.write_text("30.00\t/b/righolt/spec/sfdr/tt\nthirty\t/b/righolt/spec/pd/tt\n")
    result = report(log)
    assert result.returncode == 1
    assert ":2:" in result.stderr


def test_report_fails_on_an_empty_or_missing_log(tmp_path):
    log = tmp_path / "cpu.log"
    log.write_text("")
    assert report(log).returncode == 1
    assert report(tmp_path / "missing.log").returncode == 1
