# Runs shared between benches

from benches.sim import deck_digest


def write(folder, cells, header="* tt\n.temp 25\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return f".include {folder}/header.spice\n.include {folder}/cells.spice\nv1 a 0 1\n.tran 1p 1n\n"


def test_same_deck_in_two_folders_shares_its_run(tmp_path):
    print("identical decks from two benches' folders")
    first = write(tmp_path / "model", "* The cells of bench model\nr1 a 0 1k\n")
    second = write(tmp_path / "jitter", "* The cells of bench jitter\nr1 a 0 1k\n")
    assert deck_digest(first) == deck_digest(second)


def test_changed_block_gets_its_own_run(tmp_path):
    print("a block that differs in one value")
    first = write(tmp_path / "clean", "r1 a 0 1k\n")
    second = write(tmp_path / "faulted", "r1 a 0 250\n")
    assert deck_digest(first) != deck_digest(second)


def test_corner_and_sample_get_their_own_runs(tmp_path):
    print("the same cells at two seeds")
    first = write(tmp_path / "one", "r1 a 0 1k\n", "* tt sample 1\n.option seed=1\n")
    second = write(tmp_path / "two", "r1 a 0 1k\n", "* tt sample 2\n.option seed=2\n")
    assert deck_digest(first) != deck_digest(second)


def test_deck_lines_count(tmp_path):
    print("decks that differ in their own lines")
    deck = write(tmp_path / "deck", "r1 a 0 1k\n")
    assert deck_digest(deck) != deck_digest(deck.replace(".tran 1p 1n", ".tran 1p 2n"))
