import pytest

from ciwave import kits, spice

DECK = """* {title}
.lib {models} tt
.temp 25
x1 a b {model}
va a 0 1.8
vb b 0 0
.control
op
let current = i(va)
write op.raw current
.endc
.end
"""


@pytest.mark.ngspice
def test_failed_run_names_deck_and_log():
    job = spice.Job("nokit_inv_2 tt broken", DECK.format(title="broken", models=kits.model_library(),
                                                         model="nokit_model"), ("op.raw",))
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(job)
    message = str(caught.value)
    assert "nokit_inv_2 tt broken" in message and "deck.sp" in message and "deck.log" in message


def test_run_folder_is_single_threaded():
    assert "set num_threads=1" in spice.SPICEINIT.splitlines()


@pytest.mark.ngspice
def test_missing_output_fails():
    deck = "* no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="wrote no op.raw"):
        spice.run(spice.Job("no output", deck, ("op.raw",)))


def test_progress_bar_only_on_a_terminal(monkeypatch):
    monkeypatch.setattr(spice, "on_terminal", lambda: False)
    items = [1, 2, 3]
    assert spice.progress(items, 3, "ngspice") is items

    monkeypatch.setattr(spice, "on_terminal", lambda: True)
    bar = spice.progress(items, 3, "ngspice")
    assert bar is not items and list(bar) == items and bar.desc.startswith("ngspice")
