import pytest

from heskew import arcs, decks, kit as kit_module
from heskew.runner import Deck, run_decks

CELLS = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2")
SEED = ".options seed={}"


@pytest.fixture(scope="module")
def kit():
    return kit_module.find()


def probe_deck(kit, corner, cell, models, seed=None, tag=""):
    states = arcs.cell_arcs(cell)
    points = [decks.Point(state, 0.1e-9, 5e-15, 40e-9 if corner.vdd < 1 else 5e-9) for state in states[:2]]
    options = decks.OPTIONS + ("\n" + SEED.format(seed) if seed is not None else "")
    text = decks.deck_text(kit, corner, cell, list(arcs.CELLS[cell][1]), points, "probe", tag, models, options)
    return Deck(f"{arcs.short_name(cell)}-{corner.name}-{tag}", text, kit.transistors(cell) * len(points))


@pytest.mark.parametrize("corner", kit_module.CORNERS, ids=lambda corner: corner.name)
def test_deck_sets_temperature_and_supply_of_the_corner(kit, corner):
    text = probe_deck(kit, corner, CELLS[0], ".include /dev/null").text
    assert f".temp {corner.temp:g}" in text.splitlines()
    assert f"vpwr vpwr 0 {corner.vdd:g}" in text.splitlines()


def test_subset_gives_the_figures_of_the_full_section(kit, tmp_path):
    """Nominal and under a fixed seed, every cell at every corner."""
    decks_run = []
    for section, seed in (("tt", None), ("tt_mm", 5)):
        subset = kit_module.model_lines(kit, section, "subset", tmp_path / "models")
        full = kit_module.model_lines(kit, section, "full")
        for corner in kit_module.CORNERS:
            for cell in CELLS:
                decks_run += [probe_deck(kit, corner, cell, subset, seed, f"{section}-subset"),
                              probe_deck(kit, corner, cell, full, seed, f"{section}-full")]
    # A worker that reads the full section again slows with every deck, so each full deck gets a fresh worker
    results = run_decks(decks_run, run_root=tmp_path / "run", cache_root=tmp_path / "cache", recycle_after=1)
    assert all(result.ok for result in results), [result.error for result in results if not result.ok]
    for subset, full in zip(results[::2], results[1::2]):
        assert subset.measures == full.measures, subset.name
        assert all(value is not None for value in subset.measures.values())


def test_seed_repeats_and_another_seed_differs(kit, tmp_path):
    corner = kit_module.corner("tt_025C_0v90")
    models = kit_module.model_lines(kit, "tt_mm", "subset", tmp_path / "models")
    runs = []
    for seed, root in ((11, "a"), (11, "b"), (12, "c")):
        (result,) = run_decks([probe_deck(kit, corner, CELLS[1], models, seed, f"seed{seed}")], workers=1,
                              run_root=tmp_path / root / "run", cache_root=tmp_path / root / "cache")
        assert result.ok and not result.cached, result.error
        runs.append(result.measures)
    assert runs[0] == runs[1]
    assert all(runs[0][name] != runs[2][name] for name in runs[0])


def test_nominal_section_differs_from_a_mismatch_draw(kit, tmp_path):
    corner = kit_module.corner("tt_025C_1v80")
    nominal_models = kit_module.model_lines(kit, "tt", "subset", tmp_path / "models")
    drawn_models = kit_module.model_lines(kit, "tt_mm", "subset", tmp_path / "models")
    results = run_decks([probe_deck(kit, corner, CELLS[0], nominal_models, None, "tt"),
                         probe_deck(kit, corner, CELLS[0], drawn_models, 3, "mm")],
                        run_root=tmp_path / "run", cache_root=tmp_path / "cache")
    assert all(result.ok for result in results)
    assert results[0].measures != results[1].measures


def test_many_subset_decks_in_one_worker_keep_memory_flat(kit, tmp_path):
    corner = kit_module.corner("tt_025C_1v80")
    models = kit_module.model_lines(kit, "tt", "subset", tmp_path / "models")
    batch = [probe_deck(kit, corner, CELLS[0], models, None, f"many{k}") for k in range(8)]
    batch = [type(deck)(deck.name, deck.text.replace("* heskew", f"* heskew run {k}", 1), deck.transistors) for k, deck in enumerate(batch)]
    results = run_decks(batch, workers=1, run_root=tmp_path / "run", cache_root=tmp_path / "cache", recycle_after=8)
    assert all(result.ok for result in results)
    assert len({result.worker for result in results}) == 1
    for result in results:
        print(f"{result.name}: load {result.load_seconds:.3f} s, resident {result.rss_mb:.0f} MB")
    assert results[-1].rss_mb <= results[0].rss_mb + 20
    assert all(result.measures == results[0].measures for result in results)
