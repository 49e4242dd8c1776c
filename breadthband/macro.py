"""Each macro's frequencies, tester supply and trim target, read from its table of SPICE parameters."""

import functools
import re
from dataclasses import dataclass
from pathlib import Path

DEFAULT = "sky130"

# the package is installed editable, so the tables sit beside it in the repository
BENCHES = Path(__file__).resolve().parent.parent / "benches"

# what plain numbers cannot hold: the sign-off configurations and their locked corners
CONFIGS = {
    "sky130": {
        "config": "signoff/breadthband.toml",
        "core_config": "signoff/breadthband_core.toml",
        "corners": ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_lowrc"),
    },
    "sg13g2": {
        "config": "signoff/breadthband_sg13g2.toml",
        "core_config": None,
        "corners": ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_lowrc"),
    },
}

NAMES = ("band_low", "band_high", "test_frequency", "channel_width", "wlan_low", "wlan_high",
         "stability_low", "stability_high", "tester_supply", "target_gm", "ls1_resistance")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
CSPARAM = re.compile(r"^\.csparam\s+(\w+)\s*=\s*\{\s*(\w+)\s*\}\s*$", re.I)


class MacroError(ValueError):
    """A macro is unknown, or its table is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Macro:
    name: str
    band_hz: tuple[float, float]
    test_hz: float
    channels_hz: dict[int, float]
    channel_width_hz: float
    wlan_hz: tuple[float, float]
    stability_hz: tuple[float, float]
    tester_supply_v: float
    target_gm_s: float
    ls1_ohm: float
    config: str
    core_config: str | None
    corners: tuple[str, ...]

    @property
    def benches(self):
        """The macro's bench folder, relative to the project's root."""
        return Path("benches") / self.name


def table_path(name):
    return BENCHES / name / "macro.spice"


def read_table(path):
    """The .param values of a table, each of which must be a plain number with its own .csparam."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MacroError(f"{path}: cannot read ({error})") from None

    values, shared = {}, set()
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if match := PARAM.match(text):
            name, field = match[1].lower(), match[2]
            try:
                value = float(field)
            except ValueError:
                raise MacroError(f"{path}:{number}: {name} = {field} is not a plain number") from None
            if name in values:
                raise MacroError(f"{path}:{number}: {name} is given twice")
            if float(f"{value:.6g}") != value:
                raise MacroError(f"{path}:{number}: {name} = {field} has more than the six digits "
                                 "that the control language prints")
            values[name] = value
        elif match := CSPARAM.match(text):
            if match[1].lower() != match[2].lower():
                raise MacroError(f"{path}:{number}: .csparam {match[1]} must take {{{match[1]}}}")
            shared.add(match[1].lower())
        else:
            raise MacroError(f"{path}:{number}: neither .param nor .csparam: {text!r}")

    if unshared := sorted(set(values) - shared):
        raise MacroError(f"{path}: no .csparam for {', '.join(unshared)}")
    if unknown := sorted(shared - set(values)):
        raise MacroError(f"{path}: .csparam without a .param for {', '.join(unknown)}")
    return values


@functools.cache
def macro_table(name=DEFAULT):
    """The figures of the named macro ("sky130" or "sg13g2")."""
    if name not in CONFIGS:
        raise MacroError(f"no macro {name!r}; known: {', '.join(sorted(CONFIGS))}")
    path = table_path(name)
    values = read_table(path)

    # UWB channels by their numbers
    channels = {int(key[len("channel"):]): value for key, value in values.items()
                if re.fullmatch(r"channel\d+", key)}
    missing = [key for key in NAMES if key not in values] + ([] if channels else ["any channelN"])
    if missing:
        raise MacroError(f"{path} has no {', '.join(missing)}")

    return Macro(
        name=name,
        band_hz=(values["band_low"], values["band_high"]),
        test_hz=values["test_frequency"],
        channels_hz=dict(sorted(channels.items())),
        channel_width_hz=values["channel_width"],
        wlan_hz=(values["wlan_low"], values["wlan_high"]),
        stability_hz=(values["stability_low"], values["stability_high"]),
        tester_supply_v=values["tester_supply"],
        target_gm_s=values["target_gm"],
        ls1_ohm=values["ls1_resistance"],
        **CONFIGS[name],
    )


def frequency_label(hz):
    """A frequency as figure names spell it: 4g for 4 GHz, 2g45 for 2.45 GHz."""
    whole, _, fraction = f"{hz / 1e9:g}".partition(".")
    return f"{whole}g{fraction}"
