import numpy as np

from gwatsense import measure, spiceio
from gwatsense.benches import common
from gwatsense.benches.buffer_signal import DITHER, MID_CODE

TEMPS = (-40.0, 125.0)


def loop_gain(corner, temp, code):
    # the drive rests high, so the bridge loads the input at its operating point; the ring and the
    # trim dac at a mid code load vcco
    lines = ["vdd vdd 0 {vdd}", "ibias ibias 0 10u", "rbias ibias 0 10meg", "cbias ibias 0 50f",
             "vdrive drive_source 0 {vdd}", "rdrive drive_source drive 500",
             "xbridge vdd 0 drive vbp bout wien_bridge",
             "xbuffer vdd 0 ibias bout vcco vbp vbn vcg_open current_buffer_open",
             "xdac vdd 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 dither0 dither1 dither2 vcco trim_dac",
             "xcco 0 vcco tap_a tap_b cco"]
    lines += common.pin_sources(code, DITHER) + [f"cw_dither{bit} dither{bit} 0 5f" for bit in range(3)]
    lines += ["cw_bridge_out bout 0 20f", "cw_vcco vcco 0 20f", "cw_vbp vbp 0 30f", "cw_vbn vbn 0 10f",
              "cw_tap_a tap_a 0 0.5f", "cw_tap_b tap_b 0 0.5f"]
    # note that the opened gate takes the common gate's own gate capacitance off vcg
    return (common.prologue(corner, temp) + ".include loop_cell.sp\n" + "\n".join(lines)
            + common.loop_sweep("xbuffer.vcg", "vcg_open", "1e11"))


def main():
    corner = common.corner_from_environment()
    common.lower_priority()
    cell = common.open_loop(corner.netlist.read_text(), "current_buffer", "vcg")
    jobs = {temp: (corner.folder / f"t{temp:g}_loop", "buffer gain-boost loop gain",
                   loop_gain(corner, temp, MID_CODE), {"loop_cell.sp": cell}) for temp in TEMPS}
    common.run_all(jobs)

    figures = {}
    margins = {}
    for temp, job in jobs.items():
        tag = common.tag(temp)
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
