"""Tests of the bring-up driver against a scripted register block"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "driver"))
import driver_bench  # noqa: E402
import driver_library  # noqa: E402
from driver_library import READ_HOOK, RESULTS, TIME_HOOK, WRITE_HOOK  # noqa: E402
from model import trim  # noqa: E402

CTRL, STATUS, ERROR, BAND, PUMP, KCAL_LOW, KCAL_HIGH, REFTIMEOUT, ID = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6, 0x9, 0xF
IDLE, SEARCH_STATE, TRACK_LOCKED, FAIL_ERROR = 0x00, 0x20, 0x81, 0x98
LOST = 0x02
BUS_HZ = 100_000_000
BUDGET_US = 5
ACCESS_NS = 30


class FakeBlock:
    """Register block that answers STATUS from a script, keeps every access and
    runs a clock that each access moves on by one bus transfer."""

    def __init__(self, statuses, error=0, identity=0xF3, kcal_mask=0xFF, after_reset=False, access_ns=ACCESS_NS,
                 start_us=2**32 - 2):
        self.registers = dict.fromkeys(range(16), 0)
        self.registers[ID] = identity
        if after_reset:
            self.registers.update({CTRL: 0x03, KCAL_LOW: 12039 & 0xFF, KCAL_HIGH: 12039 >> 8, REFTIMEOUT: 16})
        self.statuses = list(statuses)
        self.error = error
        self.kcal_mask = kcal_mask
        self.access_ns = access_ns
        self.time_ns = start_us * 1000 + 250
        self.accesses = []

    def clock(self):
        return int(self.time_ns // 1000) & 0xFFFFFFFF

    def read(self, address):
        self.time_ns += self.access_ns
        if address == STATUS:
            value = self.statuses.pop(0) if len(self.statuses) > 1 else self.statuses[0]
        elif address == ERROR:
            value = self.error
        elif address == KCAL_HIGH:
            value = self.registers[address] & self.kcal_mask
        else:
            value = self.registers[address]
        self.accesses.append(("read", address, value))
        return value

    def write(self, address, value):
        self.time_ns += self.access_ns
        self.accesses.append(("write", address, value))
        if address not in (STATUS, ERROR):
            self.registers[address] = value

    def writes(self):
        return [(address, value) for kind, address, value in self.accesses if kind == "write"]

    def count(self, kind, address):
        return sum(1 for k, a, _ in self.accesses if k == kind and a == address)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return driver_library.load_library(driver_library.build_library(tmp_path_factory.mktemp("driver")))


@pytest.fixture
def attach(library):
    hooks = []

    def connect(block):
        read, write, clock = READ_HOOK(block.read), WRITE_HOOK(block.write), TIME_HOOK(block.clock)
        hooks.append((read, write, clock))
        library.ferry_set_access(read, write, clock)
        return block

    yield connect
    library.ferry_set_access(READ_HOOK(), WRITE_HOOK(), TIME_HOOK())


def test_kcal_at_the_three_references(library):
    assert library.ferry_kcal(200_000_000) == 12039
    assert library.ferry_kcal(225_000_000) == 10702
    assert library.ferry_kcal(250_000_000) == 9631
    assert library.ferry_kcal(100_000_000) == 24079


def test_kcal_follows_the_model_trim(library):
    for step in range(601):
        reference = 150_000_000 + step * 250_000
        assert library.ferry_kcal(reference) == trim.kcal_for(reference), reference


def test_kcal_out_of_its_register_is_refused(library):
    assert library.ferry_kcal(0) == 0
    assert library.ferry_kcal(36_000_000) == 0
    assert library.ferry_kcal(37_000_000) == 65078


def test_reftimeout_covers_four_beats(library):
    assert library.ferry_reftimeout(200_000_000, 100_000_000) == 16
    assert library.ferry_reftimeout(250_000_000, 100_000_000) == 13
    assert library.ferry_reftimeout(200_000_000, 600_000_000) == 96
    assert library.ferry_reftimeout(250_000_000, 600_000_000) == 77
    assert library.ferry_reftimeout(100_000_000, 200_000_000) == 64


def test_reftimeout_out_of_range_is_refused(library):
    assert library.ferry_reftimeout(200_000_000, 50_000_000) == 0
    assert library.ferry_reftimeout(200_000_000, 50_000_001) == 9
    assert library.ferry_reftimeout(200_000_000, 1_593_750_000) == 255
    assert library.ferry_reftimeout(200_000_000, 1_593_750_001) == 0
    assert library.ferry_reftimeout(0, 100_000_000) == 0
    assert library.ferry_reftimeout(200_000_000, 0) == 0


def test_bring_up_writes_kcal_with_run_clear(library, attach):
    block = attach(FakeBlock([IDLE, IDLE, SEARCH_STATE, 0x70, TRACK_LOCKED]))
    assert library.ferry_bring_up(225_000_000, BUS_HZ, BUDGET_US) == RESULTS["ok"]
    assert block.registers[KCAL_LOW] | block.registers[KCAL_HIGH] << 8 == 10702
    assert block.registers[REFTIMEOUT] == 15
    run = True
    for address, value in block.writes():
        if address in (KCAL_LOW, KCAL_HIGH, BAND, PUMP):
            assert not run, f"register {address:#x} written with run set"
        if address == CTRL:
            run = bool(value & 1)
    assert block.writes()[-1] == (CTRL, 0x03)
    assert (STATUS, LOST) in block.writes() and (ERROR, 0) in block.writes()


def test_reftimeout_is_written_before_the_loop_is_stopped(library, attach):
    block = attach(FakeBlock([IDLE, TRACK_LOCKED]))
    assert library.ferry_bring_up(200_000_000, 600_000_000, BUDGET_US) == RESULTS["ok"]
    writes = block.writes()
    assert writes.index((REFTIMEOUT, 96)) < writes.index((CTRL, 0x00))
    assert block.registers[REFTIMEOUT] == 96


def test_bring_up_keeps_the_calibration_that_reset_started(library, attach):
    block = attach(FakeBlock([SEARCH_STATE, SEARCH_STATE, 0x70, TRACK_LOCKED], after_reset=True))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["ok"]
    assert block.writes() == [(REFTIMEOUT, 16), (STATUS, LOST)]


@pytest.mark.parametrize("change, status", [
    ({}, FAIL_ERROR),
    ({}, SEARCH_STATE | 0x08),
    ({CTRL: 0x07}, SEARCH_STATE),
    ({CTRL: 0x01}, SEARCH_STATE),
    ({KCAL_LOW: 0x00}, SEARCH_STATE),
    ({KCAL_HIGH: 0x00}, SEARCH_STATE),
])
def test_bring_up_restarts_any_other_calibration(library, attach, change, status):
    block = attach(FakeBlock([status, IDLE, SEARCH_STATE, TRACK_LOCKED], after_reset=True))
    block.registers.update(change)
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["ok"]
    assert [value for address, value in block.writes() if address == CTRL] == [0x00, 0x00, 0x03]
    assert block.registers[KCAL_LOW] | block.registers[KCAL_HIGH] << 8 == 12039


def test_bring_up_restarts_for_another_reference(library, attach):
    block = attach(FakeBlock([SEARCH_STATE, IDLE, SEARCH_STATE, TRACK_LOCKED], after_reset=True))
    assert library.ferry_bring_up(250_000_000, BUS_HZ, BUDGET_US) == RESULTS["ok"]
    assert block.registers[KCAL_LOW] | block.registers[KCAL_HIGH] << 8 == 9631
    assert [value for address, value in block.writes() if address == CTRL] == [0x00, 0x00, 0x03]


def test_relock_writes_the_new_kcal_with_run_clear(library, attach):
    block = attach(FakeBlock([TRACK_LOCKED, IDLE, SEARCH_STATE, TRACK_LOCKED], after_reset=True))
    block.registers.update({KCAL_LOW: 9631 & 0xFF, KCAL_HIGH: 9631 >> 8})
    assert library.ferry_relock(200_000_000, 600_000_000, BUDGET_US) == RESULTS["ok"]
    assert block.registers[KCAL_LOW] | block.registers[KCAL_HIGH] << 8 == 12039
    assert block.registers[REFTIMEOUT] == 96
    run = True
    for address, value in block.writes():
        if address in (KCAL_LOW, KCAL_HIGH):
            assert not run
        if address == CTRL:
            run = bool(value & 1)
    assert block.writes()[-1] == (CTRL, 0x03)


def test_relock_restarts_with_the_same_kcal(library, attach):
    block = attach(FakeBlock([TRACK_LOCKED, IDLE, SEARCH_STATE, TRACK_LOCKED], after_reset=True))
    assert library.ferry_relock(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["ok"]
    assert [value for address, value in block.writes() if address == CTRL] == [0x00, 0x00, 0x03]


@pytest.mark.parametrize("error, wanted", [(1, "reference_low"), (2, "reference_high"), (3, "gain_range")])
def test_each_calibration_error_has_its_result(library, attach, error, wanted):
    attach(FakeBlock([IDLE, SEARCH_STATE, FAIL_ERROR], error=error))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS[wanted]


def test_no_reference_counts_in_any_state(library, attach):
    attach(FakeBlock([IDLE, SEARCH_STATE | 0x08], error=4))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["no_reference"]
    attach(FakeBlock([IDLE | 0x08], error=4))
    assert library.ferry_reset(16, BUDGET_US) == RESULTS["no_reference"]
    attach(FakeBlock([SEARCH_STATE, SEARCH_STATE | 0x08], error=4, after_reset=True))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["no_reference"]


@pytest.mark.parametrize("error", [0, 5, 6, 7])
def test_undefined_error_in_the_fail_state(library, attach, error):
    attach(FakeBlock([IDLE, FAIL_ERROR], error=error))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["unknown_error"]


def test_error_of_the_last_run_is_ignored_before_start(library, attach):
    attach(FakeBlock([IDLE, IDLE | 0x08, IDLE | 0x08, 0x10, TRACK_LOCKED], error=2))
    assert library.ferry_bring_up(250_000_000, BUS_HZ, BUDGET_US) == RESULTS["ok"]


def lock_wait_us(block):
    """Return the time from the write that started calibration to the last access."""
    start = max(index for index, access in enumerate(block.accesses) if access == ("write", CTRL, 0x03))
    return (len(block.accesses) - 1 - start) * block.access_ns / 1000


@pytest.mark.parametrize("access_ns", [ACCESS_NS, ACCESS_NS // 6, ACCESS_NS * 3])
def test_lock_budget_is_time_on_any_bus(library, attach, access_ns):
    block = attach(FakeBlock([IDLE, 0x80], access_ns=access_ns))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, 7) == RESULTS["lock_timeout"]
    assert 7 < lock_wait_us(block) <= 8 + access_ns / 1000
    assert block.count("read", STATUS) == pytest.approx(1 + lock_wait_us(block) * 1000 / access_ns, abs=2)


def test_lock_budget_ends_with_an_error_in_the_fail_state(library, attach):
    block = attach(FakeBlock([IDLE] + [0x50] * 100 + [FAIL_ERROR], error=3))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, 20) == RESULTS["gain_range"]
    assert block.count("read", STATUS) == 102


def test_stop_budget_is_time_on_any_bus(library, attach):
    for access_ns in (ACCESS_NS, ACCESS_NS // 6):
        block = attach(FakeBlock([TRACK_LOCKED], access_ns=access_ns))
        assert library.ferry_reset(16, 3) == RESULTS["stop_timeout"]
        waited = block.count("read", STATUS) * access_ns / 1000
        assert 3 - 6 * access_ns / 1000 < waited <= 4 + access_ns / 1000


def test_wrong_identity_or_no_access(library, attach):
    block = attach(FakeBlock([TRACK_LOCKED], identity=0x00))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["no_device"]
    assert block.writes() == []
    library.ferry_set_access(READ_HOOK(), WRITE_HOOK(), TIME_HOOK())
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["no_device"]


def test_missing_clock_reads_no_device(library, attach):
    block = FakeBlock([IDLE, 0x80])
    read, write = READ_HOOK(block.read), WRITE_HOOK(block.write)
    library.ferry_set_access(read, write, TIME_HOOK())
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["no_device"]
    assert library.ferry_time_us() == 0


def test_kcal_read_back_wrong(library, attach):
    attach(FakeBlock([IDLE, TRACK_LOCKED], kcal_mask=0x0F))
    assert library.ferry_bring_up(200_000_000, BUS_HZ, BUDGET_US) == RESULTS["no_device"]


def test_bad_reference_or_bus_touches_nothing(library, attach):
    block = attach(FakeBlock([TRACK_LOCKED]))
    assert library.ferry_bring_up(0, BUS_HZ, BUDGET_US) == RESULTS["bad_reference"]
    assert library.ferry_bring_up(36_000_000, BUS_HZ, BUDGET_US) == RESULTS["bad_reference"]
    assert library.ferry_set_kcal(0x10000) == RESULTS["bad_reference"]
    assert library.ferry_bring_up(200_000_000, 50_000_000, BUDGET_US) == RESULTS["bad_bus"]
    assert library.ferry_bring_up(200_000_000, 2_000_000_000, BUDGET_US) == RESULTS["bad_bus"]
    assert library.ferry_relock(200_000_000, 0, BUDGET_US) == RESULTS["bad_bus"]
    assert library.ferry_reset(0, BUDGET_US) == RESULTS["bad_bus"]
    assert library.ferry_reset(256, BUDGET_US) == RESULTS["bad_bus"]
    assert block.accesses == []


def test_service_leaves_a_locked_loop_alone(library, attach):
    block = attach(FakeBlock([TRACK_LOCKED]))
    assert library.ferry_service(BUDGET_US) == RESULTS["ok"]
    assert block.writes() == []


def test_service_relocks_after_a_loss(library, attach):
    block = attach(FakeBlock([SEARCH_STATE | LOST, IDLE, 0x10, TRACK_LOCKED]))
    assert library.ferry_service(BUDGET_US) == RESULTS["ok"]
    controls = [value for address, value in block.writes() if address == CTRL]
    assert controls == [0x00, 0x03]
    assert block.writes().count((STATUS, LOST)) == 2
    assert not any(address in (KCAL_LOW, KCAL_HIGH, REFTIMEOUT) for address, _ in block.writes())


def test_service_keeps_a_loop_that_relocked_by_itself(library, attach):
    block = attach(FakeBlock([TRACK_LOCKED | LOST, TRACK_LOCKED]))
    assert library.ferry_service(BUDGET_US) == RESULTS["relocked"]
    assert block.writes() == [(STATUS, LOST)]


def test_result_names_are_distinct(library):
    names = [library.ferry_result_name(code).decode() for code in RESULTS.values()]
    assert len(set(names)) == len(names) == len(RESULTS)
    assert library.ferry_result_name(-1) == b"unknown result"
    assert library.ferry_result_name(len(RESULTS)) == b"unknown result"


def test_header_codes_match_the_binding():
    text = driver_library.HEADER.read_text()
    codes = {name.lower(): int(value) for name, value in re.findall(r"FERRY_([A-Z_]+)\s*=\s*(\d+)", text)}
    assert codes == RESULTS
    with pytest.raises(ValueError):
        driver_library.result_name(len(RESULTS))


def test_failure_count():
    cases = ["a", "b", "c"]
    assert driver_bench.count_failures(cases, {"a": {"passed": True}, "b": {"passed": False}}) == (2, 1)
    assert driver_bench.count_failures(cases, {name: {"passed": True} for name in cases}) == (0, 0)
    assert driver_bench.count_failures(cases, {}) == (3, 3)


def test_failure_count_refuses_a_garbled_result():
    with pytest.raises(ValueError):
        driver_bench.count_failures(["a"], {"a": {"passed": "yes"}})
    with pytest.raises(ValueError):
        driver_bench.count_failures(["a"], {"a": "pass"})
    with pytest.raises(ValueError):
        driver_bench.count_failures(["a"], {"a": {"detail": "no verdict"}})


def test_broken_source_fails_the_build(tmp_path, monkeypatch):
    broken = tmp_path / "broken.c"
    broken.write_text("int ferry_kcal(void) { return }\n")
    monkeypatch.setattr(driver_library, "SOURCES", [broken])
    with pytest.raises(RuntimeError):
        driver_library.build_library(tmp_path / "out")
    assert not (tmp_path / "out" / driver_library.LIBRARY).exists()
