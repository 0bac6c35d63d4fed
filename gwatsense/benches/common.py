import concurrent.futures
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "r3_cmc.osdi")
TRANSIENT_OPTIONS = ".option method=trap reltol=2e-3"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str


def corner_from_environment():
    try:
        corner = Corner(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    return corner


def lower_priority():
    # benches off the channel's path run at the lowest priority, so the channel's trim and runs,
    # which follow one another, are not held up when signoff runs every bench and sample side by
    # side; the figures do not change, and each ngspice run inherits the priority
    os.nice(19)


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"
    lines = [f"setcs sourcepath = ( $sourcepath {kit / 'models'} )"]
    for name in OSDI:
        lines.append(f"osdi '{kit / 'osdi' / name}'")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def prologue(corner, temp=None, vdd=None, extra=()):
    temp = corner.temp if temp is None else temp
    vdd = corner.vdd if vdd is None else vdd
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    # the header sets the corner's temperature, the bench sets its own
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", ".option num_threads=1"]
    return "\n".join(lines) + "\n"


def run(folder, title, body, files=None, links=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    for name, target in (links or {}).items():
        if not Path(target).is_file():
            raise RuntimeError(f"missing {target}")
        (folder / name).symlink_to(target)
    deck = folder / "deck.sp"
    deck.write_text(f"* {title}\n{body}\n.end\n")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    # a d_cosim library that does not load leaves ngspice running without the logic, exit 0
    problems = [line for line in log.splitlines()
                if line.lower().startswith(("error", "fatal"))
                or "timestep too small" in line.lower() or "failed to load" in line.lower()]
    if result.returncode != 0 or problems:
        tail = "\n".join((problems or log.splitlines())[-10:])
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return log


def parallel(function, jobs):
    # one worker a run folder, each ngspice single-threaded; GWATSENSE_WORKERS caps the workers
    # where several benches share the machine
    cap = int(os.environ.get("GWATSENSE_WORKERS") or os.cpu_count() or 1)
    workers = max(1, min(len(jobs), cap))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def _run(job):
    return run(*job)


def run_all(jobs):
    return parallel(_run, jobs)


def loop_sweep(closed, opened, stop):
    # a large inductor holds the opened gate at the closed node's operating point, and 1 F couples
    # the test signal in; the loop gain is written to loop.txt
    return f"""
lbreak {closed} {opened} 1e6
cbreak {opened} inject 1
vinject inject 0 dc 0 ac 1
.control
ac dec 40 1e3 {stop}
let gain = -v({closed})/v({opened})
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain
.endc
"""


def pin_sources(code, dither, bits=6):
    # trim pins through 1 kOhm and the dither pins through the logic's 2 kOhm; code is a static
    # code or one source value a trim pin, and a dither entry is a pin level (0 or 1) or a source
    # value
    if isinstance(code, int):
        code = ["{vdd}" if (code >> bit) & 1 else "0" for bit in range(bits)]
    if len(code) != bits:
        raise ValueError(f"{bits} trim pins, got {len(code)}")
    lines = []
    for bit, level in enumerate(code):
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    for bit, level in enumerate(dither):
        if level in (0, 1):
            level = "{vdd}" if level else "0"
        lines += [f"vdither{bit} dither{bit}_source 0 {level}", f"rdither{bit} dither{bit}_source dither{bit} 2k"]
    return lines


def tag(temp):
    return "m40" if temp < 0 else f"{temp:g}"


def report(figures):
    # signoff reads each figure under the bench's own name; the last one is the bench's own CPU,
    # every ngspice run included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = dict(figures, cpu_total_s=usage.ru_utime + usage.ru_stime)
    for name, value in figures.items():
        print(f"{name.split('.', 1)[-1]} = {value:.6g}")
    sys.stdout.flush()
