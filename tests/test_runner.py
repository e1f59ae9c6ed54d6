import collections
import functools
import json
import os

import pytest

from heskew import kit as kit_module, ngspice, runner
from heskew.runner import CapError, Deck, MemoryShortage, pool_size, run_decks


def rc_deck(resistance="1k", title="rc ramp", extra=""):
    return f"""* {title}
{extra}v1 in 0 pwl(0 0 1n 0 2n 1 10n 1)
r1 in out {resistance}
c1 out 0 1p
.meas tran dly trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.tran 10p 10n
.end
"""


def folders(tmp_path):
    return {"run_root": str(tmp_path / "run"), "cache_root": str(tmp_path / "cache")}


# Injected simulations. They live here, at module level, so that spawned
# workers can unpickle them; the product code has no way to crash on purpose.

def crash_on_title(text):
    if text.startswith("* crash"):
        os._exit(3)
    return ngspice.run_deck(text)


def crash_once(counter, text):
    if not os.path.exists(counter):
        with open(counter, "w") as handle:
            handle.write("crashed\n")
        os._exit(3)
    return ngspice.run_deck(text)


# Normal operation

def test_runner_returns_measures(tmp_path):
    decks = [Deck("slow", rc_deck("2k"), 2), Deck("fast", rc_deck("1k"), 2)]
    results = run_decks(decks, workers=2, **folders(tmp_path))
    assert [result.name for result in results] == ["slow", "fast"]
    for result in results:
        assert result.ok, result.error
        assert result.error == ""
        assert result.measures["never"] is None
        assert result.attempts == 1 and not result.cached
        assert result.rss_mb > 0 and result.run_seconds > 0 and result.load_seconds >= 0
    assert results[0].measures["dly"] > results[1].measures["dly"] > 0


def test_many_decks_recycle_workers(tmp_path):
    decks = [Deck(f"rc{index}", rc_deck(f"{index + 1}00"), 2) for index in range(30)]
    results = run_decks(decks, workers=1, recycle_after=10, **folders(tmp_path))
    assert all(result.ok for result in results), [result.error for result in results]
    per_worker = collections.Counter(result.worker for result in results)
    assert sorted(per_worker.values()) == [10, 10, 10]
    assert os.listdir(tmp_path / "run") == ["0"]


def test_recycle_just_past_count(tmp_path):
    decks = [Deck(f"rc{index}", rc_deck(f"{index + 1}k"), 2) for index in range(4)]
    exact = run_decks(decks[:3], workers=1, recycle_after=3, **folders(tmp_path / "exact"))
    past = run_decks(decks, workers=1, recycle_after=3, **folders(tmp_path / "past"))
    assert len({result.worker for result in exact}) == 1
    assert sorted(collections.Counter(result.worker for result in past).values()) == [1, 3]


def test_bad_counts_refused(tmp_path):
    with pytest.raises(ValueError, match="recycle_after"):
        run_decks([Deck("rc", rc_deck(), 2)], recycle_after=0, **folders(tmp_path))
    with pytest.raises(ValueError, match="whole number"):
        run_decks([Deck("rc", rc_deck(), -1)], **folders(tmp_path))


def test_pwl_warning_fails_without_retry(tmp_path):
    deck = rc_deck().replace("pwl(0 0 1n 0 2n 1 10n 1)", "pwl(0 0 1n 0 2n 1 1.5n 0 10n 0)")
    result, = run_decks([Deck("pwl", deck, 2)], workers=1, **folders(tmp_path))
    assert not result.ok
    assert "non-increasing PWL time points" in result.error
    assert result.attempts == 1
    again, = run_decks([Deck("pwl", deck, 2)], workers=1, **folders(tmp_path))
    assert not again.ok and not again.cached


def test_runaway_deck_fails_and_its_worker_goes_on(tmp_path):
    decks = [Deck("runaway", rc_deck().replace(".tran 10p 10n", ".tran 10p 10m"), 2), Deck("rc", rc_deck(), 2)]
    runaway, normal = run_decks(decks, workers=1, **folders(tmp_path))
    assert not runaway.ok and runaway.attempts == 1
    assert f"stopped the deck after {ngspice.TIMEPOINT_LIMIT} timepoints" in runaway.error
    assert normal.ok and normal.worker == runaway.worker
    alone, = run_decks(decks[1:], workers=1, **folders(tmp_path / "alone"))
    assert normal.measures == alone.measures


def test_measure_that_never_crosses(tmp_path):
    result, = run_decks([Deck("rc", rc_deck(), 2)], workers=1, **folders(tmp_path))
    assert result.ok
    assert result.measures["never"] is None
    assert result.measures["dly"] > 0


# Transistor cap

def test_deck_at_cap_runs(tmp_path):
    result, = run_decks([Deck("full", rc_deck(), 400)], workers=1, transistor_cap=400,
                        **folders(tmp_path))
    assert result.ok


def test_deck_past_cap_refused(tmp_path):
    decks = [Deck("fine", rc_deck(), 2), Deck("huge", rc_deck(), 401)]
    with pytest.raises(CapError, match="huge"):
        run_decks(decks, workers=1, transistor_cap=400, **folders(tmp_path))
    assert not (tmp_path / "run").exists()
    assert not (tmp_path / "cache").exists()


# Crashes

def test_retry_count():
    assert runner.MAX_ATTEMPTS == 2


def test_crash_every_time(tmp_path):
    decks = [Deck("good", rc_deck(), 2), Deck("bad", rc_deck(title="crash"), 2)]
    good, bad = run_decks(decks, workers=2, simulate=crash_on_title, **folders(tmp_path))
    assert good.ok and good.attempts == 1
    assert not bad.ok
    assert bad.attempts == 2
    assert "crashed its worker 2 times" in bad.error


def test_crash_once_then_succeed(tmp_path):
    simulate = functools.partial(crash_once, str(tmp_path / "counter"))
    result, = run_decks([Deck("rc", rc_deck(), 2)], workers=1, simulate=simulate,
                        **folders(tmp_path))
    assert result.ok, result.error
    assert result.attempts == 2
    assert result.measures["dly"] > 0


def test_controlled_exit_counts_as_crash(tmp_path):
    library = tmp_path / "small.lib"
    library.write_text("* small\n.lib only\nr9 a 0 1k\n.endl only\n")
    deck = rc_deck(extra=f".lib {library} nosection\n")
    result, = run_decks([Deck("exit", deck, 2)], workers=1, **folders(tmp_path))
    assert not result.ok
    assert result.attempts == 2
    assert "ngspice requested exit" in result.error
    assert "section definition nosection not found" in result.error


# Cache

def test_cache_serves_second_run(tmp_path):
    decks = [Deck(f"rc{index}", rc_deck(f"{index + 1}k"), 2) for index in range(3)]
    first = run_decks(decks, workers=2, **folders(tmp_path))
    second = run_decks(decks, workers=2, **folders(tmp_path))
    assert not any(result.cached for result in first)
    assert all(result.cached for result in second)
    assert [result.measures for result in second] == [result.measures for result in first]


def cache_file(tmp_path, deck):
    version = runner.engine_version(runner.multiprocessing.get_context("spawn"))
    return runner.cache_path(str(tmp_path / "cache"), runner.cache_key(deck.text, version))


def test_garbled_cache_entry_reruns(tmp_path):
    decks = [Deck("a", rc_deck("1k"), 2), Deck("b", rc_deck("2k"), 2)]
    first = run_decks(decks, workers=1, **folders(tmp_path))
    with open(cache_file(tmp_path, decks[0]), "w") as handle:
        handle.write('{"measures": {"dly": 1.0e-9, "never"')
    second = run_decks(decks, workers=1, **folders(tmp_path))
    assert [result.cached for result in second] == [False, True]
    assert second[0].measures == first[0].measures


def test_cache_entry_with_wrong_hash_reruns(tmp_path):
    deck = Deck("a", rc_deck(), 2)
    first, = run_decks([deck], workers=1, **folders(tmp_path))
    path = cache_file(tmp_path, deck)
    with open(path) as handle:
        entry = json.load(handle)
    entry["deck_hash"] = "0" * 64
    entry["measures"]["dly"] = 1.0
    with open(path, "w") as handle:
        json.dump(entry, handle)
    second, = run_decks([deck], workers=1, **folders(tmp_path))
    assert not second.cached
    assert second.measures == first.measures


def test_changed_include_reruns(tmp_path):
    included = tmp_path / "load.spice"
    included.write_text("* extra load\ncx out 0 10f\n")
    decks = [Deck("a", rc_deck(extra=f".include {included}\n"), 2), Deck("b", rc_deck(), 2)]
    run_decks(decks, workers=1, **folders(tmp_path))
    status = os.stat(included)
    os.utime(included, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    second = run_decks(decks, workers=1, **folders(tmp_path))
    assert [result.cached for result in second] == [False, True]


def test_include_must_be_absolute_and_present(tmp_path):
    decks = [
        Deck("relative", rc_deck(extra=".include load.spice\n"), 2),
        Deck("missing", rc_deck(extra=f".include {tmp_path / 'nothing.spice'}\n"), 2),
    ]
    relative, missing = run_decks(decks, workers=1, **folders(tmp_path))
    assert not relative.ok and "not absolute" in relative.error
    assert not missing.ok and "does not exist" in missing.error
    assert relative.attempts == missing.attempts == 0


# Nested includes

def later(path):
    status = os.stat(path)
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))


def key(text):
    return runner.cache_key(text, "engine")


def nested_library(folder):
    """Section a of models.lib reaches mid/inner/leaf.spice through mid/outer.spice, and section b reaches other.spice."""
    (folder / "mid" / "inner").mkdir(parents=True)
    (folder / "mid" / "inner" / "leaf.spice").write_text("* leaf\nr9 out 0 1meg\n")
    (folder / "mid" / "outer.spice").write_text('* outer\n.include "inner/leaf.spice"\n')
    (folder / "other.spice").write_text("* other\nr8 out 0 2meg\n")
    library = folder / "models.lib"
    library.write_text("* models\n.lib a\n.include mid/outer.spice\n.endl a\n\n.LIB b\n.inc other.spice $ unused\n.endl b\n")
    return rc_deck(extra=f".lib {library} a\n")


def test_key_follows_the_section_to_the_innermost_file(tmp_path):
    deck = nested_library(tmp_path)
    assert runner.included_files(deck) == [
        str(tmp_path / "models.lib"), str(tmp_path / "mid" / "outer.spice"), str(tmp_path / "mid" / "inner" / "leaf.spice"),
    ]
    leaf = tmp_path / "mid" / "inner" / "leaf.spice"
    first = key(deck)
    later(leaf)
    second = key(deck)
    assert second != first

    # size alone
    status = os.stat(leaf)
    with open(leaf, "a") as handle:
        handle.write("* grown\n")
    os.utime(leaf, ns=(status.st_atime_ns, status.st_mtime_ns))
    assert key(deck) not in (first, second)


def test_file_outside_the_section_leaves_the_key(tmp_path):
    deck = nested_library(tmp_path)
    first = key(deck)
    later(tmp_path / "other.spice")
    with open(tmp_path / "other.spice", "a") as handle:
        handle.write("* grown\n")
    assert key(deck) == first


def test_nested_library_section(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "corner.spice").write_text("* corner\n")
    (tmp_path / "lib" / "unused.spice").write_text("* unused\n")
    (tmp_path / "lib" / "inner.lib").write_text(
        "* inner\n.lib slow\n.include unused.spice\n.endl\n.lib typical\n.include 'corner.spice'\n.endl\n")
    (tmp_path / "outer.lib").write_text("* outer\n.lib tt\n.lib lib/inner.lib TYPICAL\n.endl tt\n")
    deck = rc_deck(extra=f".lib {tmp_path / 'outer.lib'} tt\n")
    assert runner.included_files(deck) == [
        str(tmp_path / "outer.lib"), str(tmp_path / "lib" / "inner.lib"), str(tmp_path / "lib" / "corner.spice"),
    ]


def test_missing_nested_file_fails_the_key(tmp_path):
    deck = nested_library(tmp_path)
    (tmp_path / "mid" / "inner" / "leaf.spice").unlink()
    with pytest.raises(ValueError, match="leaf.spice does not exist"):
        key(deck)
    result, = run_decks([Deck("nested", deck, 2)], workers=1, **folders(tmp_path))
    assert not result.ok and "leaf.spice does not exist" in result.error
    assert result.attempts == 0


def test_include_cycle_ends(tmp_path):
    (tmp_path / "a.spice").write_text("* a\n.include b.spice\n")
    (tmp_path / "b.spice").write_text(f"* b\n.include {tmp_path / 'a.spice'}\n.lib self.lib s\n")
    (tmp_path / "self.lib").write_text("* self\n.lib s\n.lib self.lib s\n.include a.spice\n.endl s\n")
    deck = rc_deck(extra=f".include {tmp_path / 'a.spice'}\n")
    assert runner.included_files(deck) == [str(tmp_path / name) for name in ("a.spice", "b.spice", "self.lib")]
    assert key(deck) == key(deck)


def test_library_line_needs_a_section(tmp_path):
    (tmp_path / "models.lib").write_text("* models\n")
    with pytest.raises(ValueError, match="names no library section"):
        key(rc_deck(extra=f".lib {tmp_path / 'models.lib'}\n"))


def test_touched_nested_file_reruns(tmp_path):
    deck = Deck("nested", nested_library(tmp_path / "models"), 2)
    first, = run_decks([deck], workers=1, **folders(tmp_path))
    later(tmp_path / "models" / "mid" / "inner" / "leaf.spice")
    second, = run_decks([deck], workers=1, **folders(tmp_path))
    third, = run_decks([deck], workers=1, **folders(tmp_path))
    assert first.ok and second.ok, (first.error, second.error)
    assert not first.cached and not second.cached and third.cached
    assert second.measures == first.measures


def test_full_library_section_of_the_kit():
    kit = kit_module.find()
    reached = runner.included_files(rc_deck(extra=kit_module.model_lines(kit, "tt", "full") + "\n"))
    assert reached[0] == str(kit.combined)
    # the files that the model subset is cut from
    read = {os.path.realpath(path) for path, _ in kit_module.section_files(kit.combined, "tt")}
    assert len(read) > 1
    assert read == {os.path.realpath(path) for path in reached}


# Setup

def test_missing_library_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("HESKEW_LIBNGSPICE", str(tmp_path / "nothing" / "libngspice.so"))
    with pytest.raises(ngspice.LibraryError, match="HESKEW_LIBNGSPICE"):
        run_decks([Deck("rc", rc_deck(), 2)], workers=1, **folders(tmp_path))


# Pool size

def test_pool_size_by_memory():
    # one deck of 100 transistors needs 60 + 100 * 0.9 = 150 MB
    assert pool_size(450.0, 100, workers=8) == 3
    assert pool_size(449.9, 100, workers=8) == 2
    assert pool_size(150.0, 100, workers=8) == 1
    with pytest.raises(MemoryShortage):
        pool_size(149.9, 100, workers=8)


def test_pool_size_by_cores():
    assert pool_size(1.0e6, 100, workers=3) == 3
    assert pool_size(1.0e6, 100, cores=5) == 5


def test_pool_size_follows_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert pool_size(1.0e6, 100) == 2


def test_largest_deck_sets_memory_in_either_order(tmp_path):
    per_transistor = runner.available_mb() / 100
    small, large = Deck("small", rc_deck("1k"), 2), Deck("large", rc_deck("2k"), 400)
    for decks in ([small, large], [large, small]):
        with pytest.raises(MemoryShortage, match="400 transistors"):
            run_decks(decks, workers=1, memory_per_transistor_mb=per_transistor,
                      **folders(tmp_path))


def test_available_memory(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       2048000 kB\nMemAvailable:    1024000 kB\n")
    assert runner.available_mb(str(meminfo)) == 1000.0
    meminfo.write_text("MemTotal:       2048000 kB\n")
    with pytest.raises(RuntimeError, match="MemAvailable"):
        runner.available_mb(str(meminfo))


def test_a_second_process_on_the_same_run_folders_is_refused(tmp_path):
    import fcntl
    with open(runner.lock_path(tmp_path / "run"), "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(runner.RunFolderBusy, match="another process runs decks in"):
            run_decks([Deck("rc", rc_deck(), 0)], workers=1, **folders(tmp_path))
    (result,) = run_decks([Deck("rc", rc_deck(), 0)], workers=1, **folders(tmp_path))
    assert result.ok
