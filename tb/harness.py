import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "ostinato_logic"


class BenchError(RuntimeError):
    pass


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog sources in rtl/")
    return files


def case_names(module):
    text = (ROOT / "tb" / f"{module}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", text, flags=re.MULTILINE)


def build(folder):
    from cocotb_tools.runner import get_runner

    require_tools()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the RTL did not compile, see {folder / 'build.log'} ({error})") from None
    return runner


def run(runner, folder, module, environment=None):
    # the simulator's Python path is this process's own, and nothing may
    # write byte code into the source tree
    for path in (ROOT / "tb", ROOT / "model"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    os.environ.update(environment or {})

    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                    results_xml=str(results), log_file=folder / f"{module}.log")
    except (RuntimeError, SystemExit) as error:
        if not results.exists():
            log = folder / f"{module}.log"
            raise BenchError(f"the simulation of {module} crashed, see {log} ({error})") from None
    return read_results(results, case_names(module))


def read_results(path, expected):
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise BenchError(f"no results file {path}") from None
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {path} ({error})") from None
    passed = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        passed[name] = not failed
    missing = [name for name in expected if name not in passed]
    if missing:
        raise BenchError(f"{path} holds no result for {', '.join(missing)}")
    return {name: passed[name] for name in expected}


def reset_test(folder):
    require_tools()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "reset_test.sv"),
                               *map(str, sources())], capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"the reset test did not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = folder / "reset_test.log"
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"the reset test gave no result, see {log}")
    return reset_unknowns(ran.stdout, log)


def reset_unknowns(text, log):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, flags=re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1 or len(checks) != 1:
        raise BenchError(f"the reset test gave no result, see {log}")
    if int(checks[0]) == 0:
        raise BenchError(f"the reset test checked no time step, see {log}")
    return int(found[0])
