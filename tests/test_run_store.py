# Runs shared between benches

import pytest

from benches.sim import SimulationError, deck_digest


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


CELLS = """.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xcore a b inner
.ends outer
.subckt spare a b
r1 a b 2k
.ends spare
"""


def outer_deck(folder, cells=CELLS):
    return write(folder, cells).replace("v1 a 0 1", "v1 a 0 1\nxdut a 0 outer")


def test_unreached_subcircuit_shares_its_run(tmp_path):
    print("a block that the deck does not instantiate differs in one value")
    first = outer_deck(tmp_path / "clean")
    second = outer_deck(tmp_path / "faulted", CELLS.replace("r1 a b 2k", "r1 a b 500"))
    assert deck_digest(first) == deck_digest(second)


def test_reached_subcircuit_gets_its_own_run(tmp_path):
    print("the instantiated block differs")
    first = outer_deck(tmp_path / "clean")
    second = outer_deck(tmp_path / "faulted", CELLS.replace("xcore a b inner", "xcore a b inner\nc1 a b 1p"))
    assert deck_digest(first) != deck_digest(second)


def test_subcircuit_reached_through_another_gets_its_own_run(tmp_path):
    print("a block that only the instantiated block instantiates differs")
    first = outer_deck(tmp_path / "clean")
    second = outer_deck(tmp_path / "faulted", CELLS.replace("r1 a b 1k", "r1 a b 250"))
    assert deck_digest(first) != deck_digest(second)


def test_names_match_in_any_case_across_continuations(tmp_path):
    print("an instance split over two lines, in upper case, with parameters")
    cells = CELLS.replace(".subckt inner a b", ".SUBCKT Inner a b")
    first = outer_deck(tmp_path / "clean", cells).replace("xdut a 0 outer", "XDUT a\n+ 0 OUTER m = 1")
    second = outer_deck(tmp_path / "faulted", cells.replace("r1 a b 1k", "r1 a b 250")).replace(
        "xdut a 0 outer", "XDUT a\n+ 0 OUTER m = 1")
    assert deck_digest(first) != deck_digest(second)


def test_missing_included_file_fails(tmp_path):
    print("a deck that includes a file that is not there")
    deck = outer_deck(tmp_path / "deck") + f".include {tmp_path}/absent.spice\n"
    with pytest.raises(SimulationError, match="does not exist"):
        deck_digest(deck)


def test_unclosed_subcircuit_fails(tmp_path):
    print("a subcircuit without its .ends")
    deck = outer_deck(tmp_path / "deck", CELLS.replace(".ends spare\n", ""))
    with pytest.raises(SimulationError, match="no .ends"):
        deck_digest(deck)


def test_undefined_subcircuit_fails(tmp_path):
    print("an instance of a subcircuit that neither a netlist nor a model file defines")
    deck = outer_deck(tmp_path / "deck").replace("xdut a 0 outer", "xdut a 0 absent")
    with pytest.raises(SimulationError, match="defines absent"):
        deck_digest(deck)
