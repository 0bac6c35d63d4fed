import pytest

from gwatsense.benches import chain

CHANNEL = """.subckt channel vdd vss drive
xbridge vdd vss drive vbp bridge_out wien_bridge
xbuffer vdd vss ibias bridge_out vcco vbp vbn current_buffer
xcco vss vcco tap_a tap_b cco
.ends channel
"""
NETLIST = """.subckt wien_bridge vdd vss drive vbp out
.ends
.subckt current_buffer vdd vss ibias in out vbp vbn
.ends
"""


def test_probed_channel_senses_both_outputs():
    text = chain.probed_channel(CHANNEL, NETLIST)
    assert "xbridge vdd vss drive vbp bridge_sense wien_bridge" in text
    assert "vsense_bridge bridge_sense bridge_out 0" in text
    assert "xbuffer vdd vss ibias bridge_out buffer_sense vbp vbn current_buffer" in text
    assert "vsense_buffer buffer_sense vcco 0" in text
    # the port is found by name, so a reordered cell is still probed at its output
    reordered = NETLIST.replace("ibias in out vbp vbn", "ibias in vbp out vbn")
    assert "xbuffer vdd vss ibias bridge_out vcco buffer_sense vbn current_buffer" in chain.probed_channel(CHANNEL, reordered)
    with pytest.raises(ValueError):
        chain.probed_channel(CHANNEL.replace("xbuffer", "* xbuffer"), NETLIST)


def found(densities):
    return chain.Chain(densities=dict(zip(chain.OUTPUTS, densities)), shifter_ps=0, lag_ps=0, vbp_mv=0, vbp_deg=0,
                       bridge_deg=0, buffer_deg=0)


def test_stage_moves_add_up():
    chains = {1.32: found((0.50, 0.52, 0.53, 0.56)), 1.08: found((0.51, 0.51, 0.51, 0.51))}
    moves = chain.stage_moves(chains, 0.0025)
    assert moves["drive"] == pytest.approx(-4.0)
    assert moves["buffer"] == pytest.approx(8.0)
    assert moves["ring"] == pytest.approx(4.0)
    assert moves["shifter"] == pytest.approx(12.0)
    assert moves["chain"] == pytest.approx(20.0)
    assert sum(moves[stage] for stage in chain.STAGES) == pytest.approx(moves["chain"])
    with pytest.raises(ValueError):
        chain.stage_moves(chains, -0.0025)
