"""Cascode mirror in the flash quantizer's bias

These cases hold the mirror to what the flash quantizer will ask of it at the slow corner, beyond the
signed-off ratio row. Both fail with the present mirror and are listed in tests/misses.txt.
"""

import pytest
from decks import KIT_LIBRARY, model_lines, simulate

CELL = "cascode_mirror_l"

# The slow corner of the specification
SS = {"section": "ss", "vdd": 1.62, "temp": 125}

REFERENCE_UA = 10.0

# Least room that a transistor current source from VDD into IN needs
HEADROOM_V = 0.2

# The comparator's IBIAS pin sinks 10 uA into a diode-connected NMOS, modelled here by one of the kit's devices
IBIAS_UA = 10.0
IBIAS_SHORTFALL = 0.1


def ss_deck(netlisted, body, title):
    lines = [f"* {title} at ss", *model_lines(KIT_LIBRARY, SS["section"]), f".param vdd={SS['vdd']}",
             f".temp {SS['temp']}", (netlisted / "netlist" / f"{CELL}.spice").read_text()]
    return "\n".join(lines + [body, ".end"])


def value(stdout, name):
    found = [line.split("=")[1].strip() for line in stdout.splitlines() if line.startswith(f"{name} =")]
    assert len(found) == 1, f"expected one {name}, got {found}"
    return float(found[0])


def mirror(held, extra=""):
    """The mirror fed with its reference current, the listed outputs held at VDD - 0.4 V, and extra lines."""
    lines = ["VDD VDD 0 {vdd}", f"IREF VDD IN {REFERENCE_UA}u", "VOUT HOLD 0 {vdd - 0.4}",
             f"x1 IN {' '.join(f'OUT{branch}' for branch in range(1, 9))} 0 {CELL}"]
    lines += [f"VO{branch} HOLD OUT{branch} 0" for branch in held]
    return "\n".join(lines) + "\n" + extra


@pytest.mark.xfail(strict=True, reason="IN sits two gate-source voltages above VSS, about 1.55 V, "
                                       "0.07 V under VDD at ss")
def test_input_leaves_room_for_a_source_from_vdd(netlisted, tmp_path):
    body = mirror(range(1, 9), """
.control
op
let headroom_v = v(vdd) - v(in)
print headroom_v
.endc""")
    code, stdout, stderr = simulate(tmp_path, ss_deck(netlisted, body, "mirror input"), "headroom")
    assert code == 0, stderr
    headroom = value(stdout, "headroom_v")
    print(f"VDD - V(IN) at ss: {headroom:.3f} V, wanted at least {HEADROOM_V} V")
    assert headroom >= HEADROOM_V


@pytest.mark.xfail(strict=True, reason="the outputs sink current like the comparator's IBIAS pin, "
                                       "so an output can't feed it without a PMOS stage")
def test_output_feeds_a_comparator_ibias_pin(netlisted, tmp_path):
    body = mirror(range(2, 9), """VPIN OUT1 BIAS 0
XPIN BIAS BIAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 mult=2
.control
op
let pin_ua = i(vpin) * 1e6
print pin_ua
.endc""")
    code, stdout, stderr = simulate(tmp_path, ss_deck(netlisted, body, "mirror into IBIAS"), "ibias")
    assert code == 0, stderr
    pin = value(stdout, "pin_ua")
    print(f"current into the IBIAS pin from OUT1 at ss: {pin:.3f} uA, wanted {IBIAS_UA} uA")
    assert pin >= IBIAS_UA * (1 - IBIAS_SHORTFALL)
