"""Whole-channel run with the controller: its own trim search, then the events.

The search runs as a deck of its own because d_cosim cannot restart the
controller's simulation after a reset, so the chain deck gets the peaking
code and the dummy code as parameters, and the thresholds its measured gain.
For the same reason a deck that must run once for each value of a parameter
(the power-up deck, once for each supply ramp) is run as separate decks,
with --each NAME=V1,V2.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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


def last_figure(output, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
    if not found:
        raise ChainError(f"the search printed no {name}")
    return float(found[-1]), found[-1]


def with_parameter(body, name, text):
    line = re.compile(rf"^\.param {name} = [-+0-9.eE]+\s*$", re.MULTILINE)
    if len(line.findall(body)) != 1:
        raise ChainError(f"the chain deck needs exactly one '.param {name} = N' line")
    return line.sub(f".param {name} = {text}", body)


def chosen_code(output):
    code, text = last_figure(output, "trim_code")
    if code not in (0.0, 1.0, 2.0, 3.0):
        raise ChainError(f"trim_code {text} is not a code")
    return int(code)


def with_code(body, code):
    return with_parameter(body, "trim_code", str(code))


def dummy_code(output):
    code, text = last_figure(output, "dummy_code")
    if code != int(code) or not 0 <= code <= 31:
        raise ChainError(f"dummy_code {text} is not a code")
    return int(code)


def with_dummy_code(body, code):
    return with_parameter(body, "dummy_code", str(code))


def measured_gain(output):
    gain, text = last_figure(output, "shaper_gain_mv_fc")
    if not 1 <= gain <= 30:
        raise ChainError(f"shaper_gain_mv_fc {text} is outside 1 to 30 mV/fC")
    return gain


def with_gain(body, gain):
    return with_parameter(body, "gain_mv_fc", f"{gain:.6g}")


def runs(deck, stem, each):
    """(name, deck) for each run: the deck as it is, or one run for each value of one parameter"""
    if each is None:
        return [(stem, deck)]
    name, _, values = each.partition("=")
    texts = [value.strip() for value in values.split(",")]
    if not name or not all(re.fullmatch(r"[-+]?[0-9.]+([eE][-+]?[0-9]+)?", text) for text in texts):
        raise ChainError(f"--each {each}: expected NAME=V1,V2 with plain numbers")
    return [(f"{stem}_{index + 1}", with_parameter(deck, name, text)) for index, text in enumerate(texts)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--search", default="benches/peaking.sp")
    parser.add_argument("--chain", default="benches/chain.sp")
    parser.add_argument("--configuration", default="signoff/channel.toml")
    parser.add_argument("--each", metavar="NAME=V1,V2",
                        help="run the deck once for each value of its '.param NAME = N' line")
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
        stem = os.path.splitext(os.path.basename(arguments.chain))[0]
        for name, text in runs(deck, stem, arguments.each):
            output = simulate(compose(text, setting, init, root), name, setting["SIGNOFF_DIR"])
            sys.stdout.write(output)
    except (ChainError, OSError) as error:
        print(f"Error: {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
