from dataclasses import dataclass, field
from pathlib import Path

import yaml

CACE_FORMAT = 5.2
STATISTICS = ("each", "3sigma")
ROW_KEYS = {"name", "figure", "min", "max", "unit", "samples", "statistic", "corners", "stretch"}
TOOL_KEYS = {"template", "format", "suffix", "variables", "script", "script_variables", "spiceinit_path",
             "jobs", "collate"}


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """A row of the specification on one bench figure."""

    name: str
    figure: str
    unit: str
    min: float | None = None
    max: float | None = None
    samples: int | None = None
    statistic: str = "each"
    corners: tuple[str, ...] | None = None
    stretch: bool = False

    @property
    def bench_figure(self) -> str:
        return self.figure.partition(".")[2]

    def limit_text(self) -> str:
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g} {self.unit}")
        if self.max is not None:
            parts.append(f"at most {self.max:g} {self.unit}")
        return " and ".join(parts)

    def met_by(self, value: float) -> bool:
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass(frozen=True)
class Bench:
    name: str
    tool: str
    template: Path | None
    variables: tuple[str | None, ...] = ()
    script: Path | None = None
    script_variables: tuple[str, ...] = ()
    spiceinit: Path | None = None
    suffix: str = ".data"
    corners: tuple[str, ...] = ()
    rows: tuple[Row, ...] = ()

    @property
    def figures(self) -> tuple[str, ...]:
        return tuple(name for name in self.variables if name) + self.script_variables


@dataclass(frozen=True)
class Datasheet:
    block: str
    path: Path
    root: Path
    paths: dict
    conditions: dict = field(default_factory=dict)
    benches: dict = field(default_factory=dict)
    raw: dict = field(default_factory=dict)

    def bench(self, name: str) -> Bench:
        if name not in self.benches:
            known = ", ".join(sorted(self.benches))
            raise DatasheetError(f"{self.path}: no parameter {name} (the datasheet has {known})")
        bench = self.benches[name]
        if bench.tool != "ngspice":
            raise DatasheetError(f"{self.path}: parameter {name} runs {bench.tool}, which only CACE and signoff run")
        for label, path in (("testbench", bench.template), ("script", bench.script), ("spiceinit", bench.spiceinit)):
            if path is not None and not path.is_file():
                raise DatasheetError(f"{self.path}: parameter {name}: {label} {path} not found")
        return bench

    def folder(self, key: str) -> Path:
        return self.root / self.paths[key]

    @property
    def project(self) -> Path:
        # The root of a block's datasheet is blocks/BLOCK.
        return self.root.parent.parent


def datasheet_path(project: Path, block: str) -> Path:
    return project / "blocks" / block / "cace" / f"{block}.yaml"


def load(project: Path, block: str) -> Datasheet:
    path = datasheet_path(project, block)
    if not path.is_file():
        raise DatasheetError(f"unknown block {block}: no datasheet {path}")
    return parse(path, block)


def parse(path: Path, block: str) -> Datasheet:
    try:
        raw = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise DatasheetError(f"{path}: not readable YAML{where}: {getattr(error, 'problem', error)}") from None
    if not isinstance(raw, dict):
        raise DatasheetError(f"{path}: not a CACE datasheet (no mapping at the top)")
    for key in ("name", "description", "PDK", "cace_format", "paths", "default_conditions", "parameters"):
        if key not in raw:
            raise DatasheetError(f"{path}: no {key}")
    if raw["name"] != block:
        raise DatasheetError(f"{path}: names the block {raw['name']!r}, not {block!r}")
    if raw["cace_format"] != CACE_FORMAT:
        raise DatasheetError(f"{path}: cace_format {raw['cace_format']!r}, where ligret reads {CACE_FORMAT}")
    paths = _mapping(raw["paths"], path, "paths")
    for key in ("root", "templates", "schematic", "netlist"):
        if key not in paths:
            raise DatasheetError(f"{path}: paths has no {key}")
    root = (path.parent / paths["root"]).resolve()
    conditions = _mapping(raw["default_conditions"], path, "default_conditions")
    default_corners = _corners(conditions.get("corner"), path, "default_conditions.corner")
    benches = {}
    for name, parameter in _mapping(raw["parameters"], path, "parameters").items():
        benches[name] = _bench(name, _mapping(parameter, path, f"parameter {name}"), path, root, paths, default_corners)
    return Datasheet(block, path, root, paths, conditions, benches, raw)


def _mapping(value, path: Path, what: str) -> dict:
    if not isinstance(value, dict):
        raise DatasheetError(f"{path}: {what} is not a mapping")
    return value


def _corners(condition, path: Path, what: str) -> tuple[str, ...]:
    if condition is None:
        return ()
    values = _mapping(condition, path, what).get("enumerate")
    if not isinstance(values, list) or not values or not all(isinstance(value, str) for value in values):
        raise DatasheetError(f"{path}: {what} has no list of corner names to enumerate")
    return tuple(values)


def _bench(name: str, parameter: dict, path: Path, root: Path, paths: dict, default_corners) -> Bench:
    where = f"{path}: parameter {name}"
    tool = parameter.get("tool")
    if isinstance(tool, str):
        tool = {tool: None}
    if not isinstance(tool, dict) or len(tool) != 1:
        raise DatasheetError(f"{where}: tool must name one tool")
    tool_name, config = next(iter(tool.items()))
    config = config or {}
    corners = default_corners
    local = parameter.get("conditions", {}) or {}
    if "corner" in _mapping(local, path, f"parameter {name} conditions"):
        corners = _corners(local["corner"], path, f"parameter {name} conditions.corner")
    rows = tuple(_row(row, where) for row in parameter.get("rows", []) or [])
    if tool_name != "ngspice":
        return Bench(name, tool_name, None, corners=corners, rows=rows)
    for row in rows:
        if row.figure.partition(".")[0] != name:
            raise DatasheetError(f"{where}: row {row.name} judges {row.figure}, a figure of another bench")
    config = _mapping(config, path, f"parameter {name} tool")
    unknown = set(config) - TOOL_KEYS
    if unknown:
        raise DatasheetError(f"{where}: unknown tool keys {', '.join(sorted(unknown))}")
    if not isinstance(config.get("template"), str):
        raise DatasheetError(f"{where}: no template")
    variables = config.get("variables") or []
    script_variables = config.get("script_variables") or []
    for label, names in (("variables", variables), ("script_variables", script_variables)):
        if not isinstance(names, list) or not all(item is None or isinstance(item, str) for item in names):
            raise DatasheetError(f"{where}: {label} is not a list of names")
    figures = [item for item in variables + script_variables if item]
    if len(set(figures)) != len(figures):
        raise DatasheetError(f"{where}: a figure is named twice")
    if config.get("script") and not script_variables:
        raise DatasheetError(f"{where}: a script with no script_variables")
    for row in rows:
        if row.bench_figure not in figures:
            raise DatasheetError(f"{where}: row {row.name} judges {row.figure}, which the bench does not give")
    templates = root / paths["templates"]
    scripts = root / paths.get("scripts", "scripts")
    return Bench(
        name,
        tool_name,
        templates / config["template"],
        tuple(variables),
        scripts / config["script"] if config.get("script") else None,
        tuple(script_variables),
        root / config["spiceinit_path"] if config.get("spiceinit_path") else None,
        str(config.get("suffix", ".data")),
        corners,
        rows,
    )


def _row(row, where: str) -> Row:
    if not isinstance(row, dict):
        raise DatasheetError(f"{where}: a row is not a mapping")
    unknown = set(row) - ROW_KEYS
    if unknown:
        raise DatasheetError(f"{where}: row {row.get('name')} has unknown keys {', '.join(sorted(unknown))}")
    for key in ("name", "figure", "unit"):
        if not isinstance(row.get(key), str):
            raise DatasheetError(f"{where}: a row has no {key}")
    if "." not in row["figure"]:
        raise DatasheetError(f"{where}: row {row['name']}: figure {row['figure']!r} is not BENCH.NAME")
    limits = {}
    for key in ("min", "max"):
        if key in row:
            if isinstance(row[key], bool) or not isinstance(row[key], (int, float)):
                raise DatasheetError(f"{where}: row {row['name']}: {key} is not a number")
            limits[key] = float(row[key])
    if not limits:
        raise DatasheetError(f"{where}: row {row['name']} has no limit")
    statistic = row.get("statistic", "each")
    if statistic not in STATISTICS:
        raise DatasheetError(f"{where}: row {row['name']}: statistic {statistic!r} is not one of {', '.join(STATISTICS)}")
    samples = row.get("samples")
    if samples is not None and (not isinstance(samples, int) or samples < 2):
        raise DatasheetError(f"{where}: row {row['name']}: samples must be a count of at least 2")
    if statistic == "3sigma" and samples is None:
        raise DatasheetError(f"{where}: row {row['name']}: a 3sigma row needs samples")
    corners = row.get("corners")
    if corners is not None:
        if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
            raise DatasheetError(f"{where}: row {row['name']}: corners is not a list of names")
        corners = tuple(corners)
    return Row(row["name"], row["figure"], row["unit"], limits.get("min"), limits.get("max"), samples, statistic,
               corners, bool(row.get("stretch", False)))
