import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common

TEMPS = (-40.0, 125.0)
# a low pin switches a dac unit on, so code 0 puts the whole dac into the input and code 63 none
CODES = (0, 63)
BRIDGE_PEAK = 8e-6


def loop_gain(corner, temp, code):
    # the drive rests high and a dc source holds the bridge current at its peak, so the common gate
    # carries its least current; the trim dac loads the input, the ring loads vcco
    lines = ["vdd vdd 0 {vdd}", "ibias ibias 0 10u", "rbias ibias 0 10meg", "cbias ibias 0 50f",
             "vdrive drive_source 0 {vdd}", "rdrive drive_source drive 500",
             "xbridge vdd 0 drive vbp bout wien_bridge",
             f"ipeak 0 bout {BRIDGE_PEAK:g}",
             "xbuffer vdd 0 ibias bout vcco vbp vbn vcg_open current_buffer_open",
             "xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 bout trim_dac",
             "xcco 0 vcco tap_a tap_b cco"]
    dither = (1, 1, 1) if code else (0, 0, 0)
    lines += common.pin_sources(code, dither) + [f"cw_dither{bit} dither{bit} 0 5f" for bit in range(3)]
    lines += ["cw_bridge_out bout 0 20f", "cw_vcco vcco 0 20f", "cw_vbp vbp 0 30f", "cw_vbn vbn 0 10f",
              "cw_tap_a tap_a 0 0.5f", "cw_tap_b tap_b 0 0.5f"]
    # note that the opened gate takes the common gate's own gate capacitance off vcg
    return (common.prologue(corner, temp) + ".include loop_cell.sp\n" + "\n".join(lines)
            + common.loop_sweep("xbuffer.vcg", "vcg_open", "1e11"))


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    cell = spiceio.open_loop(corner.netlist.read_text(), "current_buffer", "vcg")
    jobs = {(temp, code): (corner.folder / f"t{temp:g}_code{code}_loop", "buffer gain-boost loop gain",
                           loop_gain(corner, temp, code), {"loop_cell.sp": cell}) for temp in TEMPS for code in CODES}
    common.run_all(jobs)

    figures = {}
    margins = {}
    for (temp, code), job in jobs.items():
        tag = f"{common.tag(temp)}_code{code}"
        data = spiceio.read_wrdata(job[0] / "loop.txt")
        margin, unity = measure.phase_margin(data["frequency"].real, data["gain"])
        margins[tag] = margin
        figures[f"buffer_loop.phase_margin_deg_{tag}"] = margin
        figures[f"buffer_loop.unity_mhz_{tag}"] = unity / 1e6
        figures[f"buffer_loop.dc_gain_db_{tag}"] = 20 * np.log10(abs(data["gain"][0]))
    figures["buffer_loop.phase_margin_deg"] = measure.worst(margins, "min")[1]
    common.report(figures)


if __name__ == "__main__":
    main()
