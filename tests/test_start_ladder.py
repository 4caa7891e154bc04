import pytest

from nepshaper import sim
from nepshaper.sim import FULL_START, SHORT_START, SHUNT, Run, SimulationError

DECK = f"* deck\n{SHUNT}\nr1 a 0 1k\n.control\n{SHORT_START}\nop\n.endc\n.end\n"
CONVERGED = "Note: Dynamic gmin stepping completed\n"
FELL_BACK = "Warning: source stepping failed\nNote: Transient op started\n"


class Recorder:
    def __init__(self, logs):
        self.logs = list(logs)
        self.decks = []

    def __call__(self, run, text, timeout):
        self.decks.append(text)
        return self.logs.pop(0), 0


def patch(monkeypatch, recorder):
    monkeypatch.setattr(Run, "_ngspice", lambda self, text, timeout: recorder(self, text, timeout))


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "find_spiceinit", lambda start: tmp_path / "init")
    (tmp_path / "init").write_text("")
    corner = sim.Corner("tt", "tt", 1.2, 27.0, tmp_path / "h", tmp_path / "n", tmp_path)
    return Run(corner, "deck")


def test_a_converged_deck_runs_once(run, monkeypatch):
    recorder = Recorder([CONVERGED])
    patch(monkeypatch, recorder)
    assert run.simulate(DECK) == CONVERGED
    assert recorder.decks == [DECK]


def test_a_transient_start_moves_the_shunt_then_takes_the_full_start(run, monkeypatch):
    recorder = Recorder([FELL_BACK, FELL_BACK, CONVERGED])
    patch(monkeypatch, recorder)
    assert run.simulate(DECK) == CONVERGED
    assert [".option rshunt=1e12" in deck for deck in recorder.decks] == [True, False, False]
    assert ".option rshunt=5e11" in recorder.decks[1]
    assert ".option rshunt=2e12" in recorder.decks[2]

    recorder = Recorder([FELL_BACK] * 4)
    patch(monkeypatch, recorder)
    assert "Transient op started" in run.simulate(DECK)
    assert len(recorder.decks) == 4
    assert FULL_START in recorder.decks[-1] and SHORT_START not in recorder.decks[-1]
    assert SHUNT in recorder.decks[-1]


def test_a_deck_of_its_own_start_is_not_rerun(run, monkeypatch):
    recorder = Recorder([FELL_BACK])
    patch(monkeypatch, recorder)
    own = DECK.replace(SHORT_START, "optran 1 1 1 100n 10u 0")
    run.simulate(own)
    assert recorder.decks == [own]


def test_a_failed_run_still_fails(run, monkeypatch):
    monkeypatch.setattr(Run, "_ngspice", lambda self, text, timeout: ("Error: no such node\n", 0))
    with pytest.raises(SimulationError, match="no such node"):
        run.simulate(DECK)
