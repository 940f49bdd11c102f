import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATH = ROOT / "template" / "double_height.toml"

# every key the generators read, by table
REQUIRED = {
    "site": ["name", "width", "height", "grid"],
    "cell": ["height", "rail_width"],
    "ties": ["activ_half_height", "psd_half_height", "psd_side_overhang", "contact_pitch"],
    "thin": ["nwell_bottom", "nwell_top", "nwell_side_overhang", "psd_bottom", "psd_top",
             "psd_rail_gap"],
    "thick": ["tgo_activ_enclosure", "tgo_gate_enclosure", "tgo_side_margin",
              "tgo_thin_activ_space", "vddh_nwell_side_margin", "kit_nwell_overhang_max",
              "kit_nwell_low_edge", "thick_nmos_side_margin", "thick_pmos_nwell_enclosure",
              "guard_ring_width", "guard_ring_nwell_space"],
    "vddh_pin": ["layer", "width", "via_pad_half_height", "metal2_space", "wide_metal2_space",
                 "rail_clearance", "bottom", "top"],
    "pins": ["x_grid", "y_track", "min_width", "min_height"],
    "rules": ["activ_width", "activ_space", "activ_min_area", "gate_length", "poly_width",
              "poly_space", "poly_endcap", "poly_activ_space", "contact_size", "contact_space",
              "activ_contact_enclosure", "poly_contact_enclosure", "poly_contact_activ_space",
              "contact_gate_space", "psd_nsd_contact_space", "psd_contact_overlap",
              "metal1_width", "metal1_space", "metal1_endcap", "metal1_min_area",
              "metal1_wide_space", "nwell_activ_enclosure", "nwell_nplus_space",
              "psd_pplus_enclosure", "psd_nplus_space", "psd_nwell_nplus_space", "psd_nfet_gate_space",
              "psd_thin_gate_enclosure",
              "via1_size", "via1_space",
              "metal1_via1_enclosure", "hv_nmos_length",
              "hv_pmos_length", "nwell_thick_nplus_space", "psd_thick_gate_space", "tgo_space"],
}

TEXT_KEYS = {("site", "name"), ("vddh_pin", "layer")}
AREA_KEYS = {("rules", "activ_min_area"), ("rules", "metal1_min_area")}
SIGNED_KEYS = set()


class TemplateError(Exception):
    pass


class Section:
    """Values of one table: `um` as read, `nm` as integers on the 1 nm database unit."""

    def __init__(self, path, table, values):
        self._path = path
        self._table = table
        self.um = values
        self.nm = {}
        for key, value in values.items():
            if isinstance(value, float) and (table, key) not in AREA_KEYS:
                self.nm[key] = round(value * 1000)

    def __getattr__(self, key):
        if key.startswith("_") or key in ("um", "nm"):
            raise AttributeError(key)
        try:
            return self.nm[key] if key in self.nm else self.um[key]
        except KeyError:
            raise TemplateError(f"{self._path}: no key {self._table}.{key}") from None


class Template:
    def __init__(self, path, data):
        self.path = path
        self.sections = {table: Section(path, table, data[table]) for table in REQUIRED}
        self.grid = self.sections["site"].nm["grid"]

    def __getattr__(self, table):
        if table in ("path", "sections", "grid"):
            raise AttributeError(table)
        try:
            return self.sections[table]
        except KeyError:
            raise TemplateError(f"{self.path}: no table [{table}]") from None


def _check_value(path, table, key, value, grid_nm):
    where = f"{path}: {table}.{key}"
    if (table, key) in TEXT_KEYS:
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{where} must be a name, not {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{where} must be a number, not {value!r}")
    value = float(value)
    if value != value or value in (float("inf"), float("-inf")):
        raise TemplateError(f"{where} is not a finite number")
    if value <= 0 and (table, key) not in SIGNED_KEYS:
        raise TemplateError(f"{where} must be positive, not {value}")
    if (table, key) in AREA_KEYS or grid_nm is None or key == "grid":
        return value
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % grid_nm:
        raise TemplateError(f"{where} = {value} is off the {grid_nm} nm grid")
    return value


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read the template ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None

    site = data.get("site", {})
    grid_um = site.get("grid") if isinstance(site, dict) else None
    grid_nm = None
    if grid_um is not None:
        grid_nm = round(_check_value(path, "site", "grid", grid_um, None) * 1000)

    checked = {}
    for table, keys in REQUIRED.items():
        section = data.get(table)
        if not isinstance(section, dict):
            raise TemplateError(f"{path}: no table [{table}]")
        checked[table] = {}
        for key in keys:
            if key not in section:
                raise TemplateError(f"{path}: no key {table}.{key}")
            checked[table][key] = _check_value(path, table, key, section[key], grid_nm)
        for key in section:
            if key not in keys:
                raise TemplateError(f"{path}: unknown key {table}.{key}")

    template = Template(path, checked)
    cell = template.cell
    site = template.site
    if cell.height % site.height:
        raise TemplateError(f"{path}: cell.height is not a whole number of sites")
    return template
