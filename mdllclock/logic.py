import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"
TOP = "mdll_logic"
RESET_TOP = "reset_tb"
RESET_TESTBENCH = Path("tb") / "reset_tb.sv"
RUN_LIMIT = 300
MODEL_PARAMS = {8: ROOT / "model" / "typical.json", 6: ROOT / "model" / "typical_n6.json"}
BENCH_MODULE = "mdllclock.logic_bench"
BENCH_SEED = 20240

RESET_SUMMARY = re.compile(r"^reset_tb checked (\d+) cycles, (\d+) unknown outputs$", re.MULTILINE)
RESET_PORT = re.compile(r"^unknown output (\w+)$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def fresh_folder(folder):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def sources(rtl):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise LogicError(f"no SystemVerilog sources in {rtl}")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run_tool(command, folder, log):
    """Runs one tool in folder, keeps its output in log, and fails on a non-zero exit or a time-out."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as expired:
        raise LogicError(f"{Path(command[0]).name} ran out of time") from expired
    text = done.stdout + done.stderr
    (Path(folder) / log).write_text(text)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}:\n{text[-2000:]}")
    return text


# RESET TEST

def reset_unknowns(text):
    """The count of unknown outputs that the reset testbench printed, checked against its own list."""
    summaries = RESET_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"expected one summary line from the reset testbench, found {len(summaries)}")
    cycles, count = (int(value) for value in summaries[0])
    if cycles == 0:
        raise LogicError("the reset testbench checked no cycles")
    ports = RESET_PORT.findall(text)
    if len(ports) != count:
        raise LogicError(f"the reset testbench counts {count} unknown outputs but names {len(ports)}")
    return count, ports


def reset(rtl=RTL, folder=BUILD / "reset"):
    folder = fresh_folder(folder)
    rtl = Path(rtl).resolve()
    testbench = rtl / RESET_TESTBENCH
    if not testbench.is_file():
        raise LogicError(f"no reset testbench at {testbench}")
    command = [tool("iverilog"), "-g2012", "-o", "reset.vvp", "-s", RESET_TOP,
               *[str(path) for path in sources(rtl)], str(testbench)]
    run_tool(command, folder, "compile.log")
    text = run_tool([tool("vvp"), "-n", "reset.vvp"], folder, "reset.log")
    return reset_unknowns(text)


# SYNTHESIS

LATCH_CELL = re.compile(r"\$_?(DLATCH|SR_|DLATCHSR)\w*")
CELL_COUNT = re.compile(r"^\s+(\d+)\s+(\$\S+)\s*$", re.MULTILINE)


def synthesis_cells(text):
    """Cell counts of the last statistics section that Yosys printed, with latches refused."""
    start = text.rfind("Printing statistics.")
    if start < 0:
        raise LogicError("the Yosys log has no statistics section")
    cells = {name: int(number) for number, name in CELL_COUNT.findall(text[start:])}
    if not cells:
        raise LogicError("the Yosys statistics list no cells")
    latches = sorted(name for name in cells if LATCH_CELL.fullmatch(name))
    if latches or "Latch inferred" in text:
        raise LogicError(f"latches inferred: {', '.join(latches) or 'see the Yosys log'}")
    return cells


def synthesise(rtl=RTL, folder=BUILD / "synth"):
    folder = fresh_folder(folder)
    files = " ".join(str(path) for path in sources(Path(rtl).resolve()))
    text = run_tool([tool("yosys"), "-p", f"read_slang {files}; synth -top {TOP}"], folder, "yosys.log")
    return synthesis_cells(text)


# COCOTB BENCH

def bench_results(path, expected):
    """{case: None if it passed, else its message} from cocotb's results file, with every expected case."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as failure:
        raise LogicError(f"no readable results file {path}: {failure}") from failure
    outcomes = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name", "")
        problems = [child for child in testcase if child.tag in ("failure", "error")]
        skipped = [child for child in testcase if child.tag == "skipped"]
        if problems:
            message = problems[0].get("message") or problems[0].text or "failed with no message"
            outcomes[name] = message.strip().splitlines()[0]
        elif skipped:
            outcomes[name] = "skipped"
        else:
            outcomes[name] = None
    unknown = sorted(set(outcomes) - set(expected))
    if unknown:
        raise LogicError(f"results for cases the bench does not hold: {', '.join(unknown)}")
    return {name: outcomes.get(name, "did not run") for name in expected}


def bench(params=None, folder=BUILD / "bench", rtl=RTL, cases=None):
    """Runs the cocotb cases around the model, params mapping N to its parameter file."""
    from cocotb_tools.runner import get_runner

    from .logic_bench import CASES, PARAMS_ENV

    params = {n: Path(path).resolve() for n, path in (params or MODEL_PARAMS).items()}
    if set(params) != set(PARAMS_ENV):
        raise LogicError("model parameters are needed for N = 8 and N = 6")
    for path in params.values():
        if not path.is_file():
            raise LogicError(f"no model parameters at {path}")
    expected = list(cases or CASES)
    missing = sorted(set(expected) - set(CASES))
    if missing:
        raise LogicError(f"no such case: {', '.join(missing)}")
    folder = fresh_folder(folder).resolve()
    tool("iverilog")
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner = get_runner("icarus")
    # Under pytest the runner exits at the first failed case, so the bench hides pytest from it and reads
    # the results itself, as it does from the command line.
    hidden = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.build(sources=sources(Path(rtl).resolve()), hdl_toplevel=TOP, build_dir=folder / "sim",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module=BENCH_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim", test_dir=folder,
                    results_xml=str(folder / "results.xml"), seed=BENCH_SEED, log_file=folder / "bench.log",
                    testcase=expected if cases else None,
                    extra_env={"PYTHONPATH": path, "MDLL_LOGIC_TRACES": str(folder)}
                    | {PARAMS_ENV[n]: str(params[n]) for n in params})
    except (subprocess.CalledProcessError, SystemExit) as failure:
        raise LogicError(f"the cocotb run failed: {failure}") from failure
    finally:
        if hidden is not None:
            os.environ["PYTEST_CURRENT_TEST"] = hidden
    return bench_results(folder / "results.xml", expected)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdllclock.logic")
    parser.add_argument("action", choices=["reset", "bench", "all", "synth"])
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--params", type=Path, default=MODEL_PARAMS[8], help="model parameters at N = 8")
    parser.add_argument("--params-n6", type=Path, default=MODEL_PARAMS[6], help="model parameters at N = 6")
    parser.add_argument("--case", action="append", dest="cases")
    options = parser.parse_args(argv)
    if options.action == "all":
        # Under the sign-off command the runs go in the bench's own folder.
        base = options.folder or Path(os.environ.get("SIGNOFF_DIR") or BUILD)
        folders = {"reset": base / "reset", "bench": base / "bench"}
    else:
        folders = {options.action: options.folder or BUILD / options.action}
    try:
        if "reset" in folders:
            count, ports = reset(options.rtl, folders["reset"])
            for port in ports:
                print(f"unknown after reset: {port}", flush=True)
            print(f"reset_unknowns = {count}", flush=True)
        if "bench" in folders:
            outcomes = bench({8: options.params, 6: options.params_n6}, folders["bench"], options.rtl, options.cases)
            notes = folders["bench"] / "notes.txt"
            if notes.is_file():
                print(notes.read_text(), end="", flush=True)
            for name, message in outcomes.items():
                print(f"case {name}: " + ("passed" if message is None else f"FAILED: {message}"), flush=True)
            print(f"failures = {sum(message is not None for message in outcomes.values())}", flush=True)
            print(f"cases = {sum(message != 'did not run' for message in outcomes.values())}", flush=True)
        if "synth" in folders:
            cells = synthesise(options.rtl, folders["synth"])
            flops = sum(number for name, number in cells.items() if "DFF" in name)
            print(f"synthesis: {sum(cells.values())} cells, {flops} flip-flops, no latches", flush=True)
    except (LogicError, OSError) as failure:
        print(f"logic {options.action}: {failure}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
