import dataclasses
import tomllib
from pathlib import Path

from .measure import CharacteriseError

ROLES = {"tt": "typ", "ss": "slow", "ff": "fast"}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple
    liberty: tuple = ()     # the configuration's lib paths of this corner

    def value(self, name):
        """vdd, or one of the corner's params, in volts."""
        if name == "vdd":
            return self.vdd
        found = dict(self.params)
        if name not in found:
            raise CharacteriseError(f"corner {self.name} has no parameter {name}")
        return float(found[name])

    @property
    def vddh(self):
        return self.value("vddh")


def part(number):
    """1.2 as 1p20, -40 as m40."""
    return ("m" if number < 0 else "") + f"{abs(number):.2f}".replace(".", "p")


def liberty_name(corner):
    """The corner's part of a Liberty file name, as the kit writes it (typ_1p20V_3p30V_25C)."""
    if corner.process not in ROLES:
        raise CharacteriseError(f"corner {corner.name}: process {corner.process!r} is none of {', '.join(ROLES)}")
    temp = ("m" if corner.temp < 0 else "") + f"{abs(corner.temp):g}".replace(".", "p")
    return f"{ROLES[corner.process]}_{part(corner.vdd)}V_{part(corner.vddh)}V_{temp}C"


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def read(config):
    """The [[corner]] entries of a signoff configuration and the files it includes, paths from the project root.

    Entries of one name in several files add up, as signoff reads them: the locked
    limits file gives the conditions and the configuration adds the Liberty paths.
    """
    merged, origin, files, queue = {}, {}, [], [Path(config)]
    while queue:
        path = queue.pop(0)
        files.append(path)
        table = _load(path)
        included = table.get("include", [])
        queue += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for at, entry in enumerate(table.get("corner", [])):
            key = f"{path}: corner[{at}]"
            if not isinstance(entry, dict) or "name" not in entry:
                raise CharacteriseError(f"{key}: no key name")
            name = str(entry["name"])
            fields = merged.setdefault(name, {})
            for field, value in entry.items():
                if field in fields and fields[field] != value:
                    raise CharacteriseError(f"{key}: {field} of corner {name} differs from "
                                            f"{origin[name, field]}")
                fields[field] = value
                origin.setdefault((name, field), key)
    if not merged:
        raise CharacteriseError(f"{config}: no [[corner]] in {', '.join(map(str, files))}")
    found = []
    for name, entry in merged.items():
        key = origin[name, "name"]
        try:
            params = entry.get("params", {})
            liberty = entry.get("lib", [])
            if not isinstance(liberty, list) or not all(isinstance(item, str) for item in liberty):
                raise CharacteriseError(f"{origin[name, 'lib']}: lib of corner {name} is not a list of paths")
            found.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                                tuple((param, float(value)) for param, value in params.items()), tuple(liberty)))
        except KeyError as error:
            raise CharacteriseError(f"{key}: corner {name} has no key {error.args[0]}") from None
        except (TypeError, ValueError, AttributeError) as error:
            raise CharacteriseError(f"{key}: {error}") from None
    return found
