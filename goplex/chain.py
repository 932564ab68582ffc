"""Whole-channel run with the controller: its own trim search, then the events.

The search runs as a deck of its own because d_cosim cannot restart the
controller's simulation after a reset, so the chain deck gets the peaking
code and the dummy code as parameters, and the thresholds its measured gain.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRIM_LINE = re.compile(r"^\.param trim_code = \d+\s*$", re.MULTILINE)
TRIM_FIGURE = re.compile(r"^trim_code = ([-+0-9.eE]+)\s*$", re.MULTILINE)
GAIN_LINE = re.compile(r"^\.param gain_mv_fc = [-+0-9.eE]+\s*$", re.MULTILINE)
GAIN_FIGURE = re.compile(r"^shaper_gain_mv_fc = ([-+0-9.eE]+)\s*$", re.MULTILINE)
DUMMY_LINE = re.compile(r"^\.param dummy_code = \d+\s*$", re.MULTILINE)
DUMMY_FIGURE = re.compile(r"^dummy_code = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class ChainError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ChainError(f"{', '.join(missing)} not set; run this through signoff")
    return {name: os.environ[name] for name in names}


def init_lines(configuration):
    try:
        with open(configuration, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ChainError(f"{configuration}: {error}") from None
    return ["set num_threads=1"] + list(settings.get("spice", {}).get("init", []))


def inline(text, root, depth=0):
    """Project files named by relative .include lines, read in place, so that
    $ROOT is filled in wherever it stands."""
    if depth > 8:
        raise ChainError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            path = os.path.join(root, words[1])
            try:
                included = open(path).read()
            except OSError as error:
                raise ChainError(f"{words[1]}: {error.strerror}") from None
            lines.append(inline(included, root, depth + 1))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines)


def compose(body, setting, init, root):
    """A runnable deck: the signoff header, the configured cells, the kit's
    standard cells, then the bench body with its title line dropped."""
    lines = body.splitlines()
    if not lines:
        raise ChainError("empty bench deck")
    title, rest = lines[0], "\n".join(lines[1:])
    if ".control" not in rest:
        raise ChainError("bench deck has no .control section")
    rest = inline(rest, root).replace(".control", ".control\n" + "\n".join(init), 1)
    cells = os.path.join(setting["PDK_ROOT"], STANDARD_CELLS)
    return (f"{title}\n.include {setting['SIGNOFF_HEADER']}\n"
            f".include {setting['SIGNOFF_NETLIST']}\n.include {cells}\n{rest}\n")


def simulate(deck, name, folder):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise ChainError(f"ngspice stopped on {name} with exit {result.returncode}")
    return output


def chosen_code(output):
    found = TRIM_FIGURE.findall(output)
    if not found:
        raise ChainError("the search printed no trim_code")
    code = float(found[-1])
    if code not in (0.0, 1.0, 2.0, 3.0):
        raise ChainError(f"trim_code {found[-1]} is not a code")
    return int(code)


def with_code(body, code):
    if len(TRIM_LINE.findall(body)) != 1:
        raise ChainError("the chain deck needs exactly one '.param trim_code = N' line")
    return TRIM_LINE.sub(f".param trim_code = {code}", body)


def dummy_code(output):
    found = DUMMY_FIGURE.findall(output)
    if not found:
        raise ChainError("the search printed no dummy_code")
    code = float(found[-1])
    if code != int(code) or not 0 <= code <= 31:
        raise ChainError(f"dummy_code {found[-1]} is not a code")
    return int(code)


def with_dummy_code(body, code):
    if len(DUMMY_LINE.findall(body)) != 1:
        raise ChainError("the chain deck needs exactly one '.param dummy_code = N' line")
    return DUMMY_LINE.sub(f".param dummy_code = {code}", body)


def measured_gain(output):
    found = GAIN_FIGURE.findall(output)
    if not found:
        raise ChainError("the search printed no shaper_gain_mv_fc")
    gain = float(found[-1])
    if not 1 <= gain <= 30:
        raise ChainError(f"shaper_gain_mv_fc {found[-1]} is outside 1 to 30 mV/fC")
    return gain


def with_gain(body, gain):
    if len(GAIN_LINE.findall(body)) != 1:
        raise ChainError("the chain deck needs exactly one '.param gain_mv_fc = N' line")
    return GAIN_LINE.sub(f".param gain_mv_fc = {gain:.6g}", body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--search", default="benches/peaking.sp")
    parser.add_argument("--chain", default="benches/chain.sp")
    parser.add_argument("--configuration", default="signoff/channel.toml")
    arguments = parser.parse_args(argv)
    root = os.getcwd()
    try:
        setting = environment()
        init = init_lines(arguments.configuration)
        search = open(arguments.search).read()
        chain = open(arguments.chain).read()
        output = simulate(compose(search, setting, init, root), "search", setting["SIGNOFF_DIR"])
        sys.stdout.write(output)
        code = chosen_code(output)
        gain = measured_gain(output)
        deck = with_dummy_code(with_gain(with_code(chain, code), gain), dummy_code(output))
        output = simulate(compose(deck, setting, init, root), "chain", setting["SIGNOFF_DIR"])
        sys.stdout.write(output)
    except (ChainError, OSError) as error:
        print(f"Error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
