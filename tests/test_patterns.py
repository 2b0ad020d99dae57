import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("patterns", ROOT / "benches" / "patterns.py")
patterns = importlib.util.module_from_spec(spec)
spec.loader.exec_module(patterns)


def levels_at(stimulus, time_ns):
    levels = dict(stimulus.initial)
    for when, _, pin, level in sorted(stimulus.changes):
        if when > time_ns:
            break
        levels[pin] = level
    return levels


def test_every_checkerboard_read_inverts_all_bits():
    stimulus = patterns.fullrate()
    toggling = [read for read in stimulus.reads if read[2]]
    assert len(toggling) == 64
    for before, after in zip(toggling, toggling[1:]):
        assert before[1] ^ after[1] == 0b1111


def test_address_check_words_are_distinct_per_row_and_column():
    stimulus = patterns.addressing()
    tagged = stimulus.reads
    column0 = {read[3]: read[1] for read in tagged if read[4] == 0}
    assert sorted(column0.values()) == list(range(16))
    row6 = [read[1] for read in tagged if read[3] == 6]
    assert len(set(row6)) == 4


def test_inputs_are_inverted_until_the_setup_time():
    stimulus = patterns.fullrate()
    edge, expected, _, row, column = stimulus.reads[0]
    address = (row << 2) | column
    early = levels_at(stimulus, edge - 1.0)
    late = levels_at(stimulus, edge - patterns.SETUP_NS)
    for bit in range(6):
        assert late[f"a{bit}"] == (address >> bit) & 1
        assert early[f"a{bit}"] == 1 - late[f"a{bit}"]
    assert (late["cen"], late["wen"]) == (0, 1)
    assert (early["cen"], early["wen"]) == (1, 0)


def test_wake_releases_lie_just_after_a_rising_and_a_falling_edge():
    stimulus = patterns.wake()
    phases = [round(release % stimulus.period, 3) for release in stimulus.releases]
    assert phases == [0.6, 5.6, 5.6]
    for release in stimulus.releases:
        assert levels_at(stimulus, release)["sleep"] == 0
        assert levels_at(stimulus, release - 1.0)["sleep"] == 1


def test_column_change_covers_every_ordered_pair_of_columns_once():
    for mode in (0, 1):
        stimulus = patterns.column_change(mode)
        changes = []
        for row, path in zip(patterns.COLUMN_ROWS, patterns.COLUMN_PATHS):
            changes += list(zip(path, path[1:]))
            left = [column for column in path if stimulus.words[(row, column)][1]]
            assert left == list(path[:-1])
        assert sorted(changes) == sorted((a, b) for a in range(4) for b in range(4) if a != b)


def test_column_change_writes_the_inverse_of_the_word_left_behind():
    stimulus = patterns.column_change(0)
    for row, path in zip(patterns.COLUMN_ROWS, patterns.COLUMN_PATHS):
        for before, after in zip(path, path[1:]):
            assert stimulus.words[(row, before)][0] ^ stimulus.words[(row, after)][0] == 0b1111


def test_column_change_holds_the_address_before_until_the_setup_time():
    stimulus = patterns.column_change(1)
    edges = sorted({when + patterns.SETUP_NS for when, _, pin, _ in stimulus.changes
                    if pin == "a0" and when > 20.0})
    assert edges
    for edge in edges:
        before = levels_at(stimulus, edge - patterns.SETUP_NS - 0.01)
        held = levels_at(stimulus, edge - stimulus.period / 2 + 0.01)
        assert all(before[f"a{bit}"] == held[f"a{bit}"] for bit in range(6))
