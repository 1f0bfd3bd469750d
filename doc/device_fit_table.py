# writes the tables of the Results section of the Device fit document from build/fit/CORNER.json
import json
import sys
from pathlib import Path

from closed_form_table import rows

CORNERS = ("typ", "slow", "fast", "subvt")


def error(figures: dict) -> str:
    return f"{figures['median_pct']:.1f} / {figures['max_pct']:.1f} ({figures['count']})"


def read(build: Path) -> dict[str, dict]:
    return {corner: json.loads((build / "fit" / f"{corner}.json").read_text()) for corner in CORNERS}


def law_tables(fits: dict[str, dict], key: str, saturation_header: str) -> tuple[str, str, str]:
    strong = [["corner", "device", "VT (V)", "K (mA/V^alpha)", "alpha", "lambda (1/V)", "Pv (V^(1-alpha/2))", saturation_header, "window"]]
    weak = [["corner", "device", "B (uA)", "eta", "gamma (uA/V)"]]
    errors = [[
        "corner", "device", "strong inversion, check", "strong inversion, offset grid", "above 4 Ut, check", "above 4 Ut, offset grid",
        "below 4 Ut, check", "below 4 Ut, offset grid",
    ]]
    for corner, content in fits.items():
        for entry in content.get(key, []):
            device = f"{entry['cell']} {entry['path']}"
            law = entry.get("strong_inversion")
            if law is not None:
                # the largest swept gate voltage is the supply for every output stage
                Vdsat = law["Pv"] * (entry["bias"]["swept_vgs"] - law["VT"]) ** (law["alpha"] / 2)
                strong.append([
                    corner, device, f"{law['VT']:.3f}", f"{1e3 * law['K']:.3f}", f"{law['alpha']:.2f}", f"{law['lam']:.3f}",
                    f"{law['Pv']:.3f}", f"{Vdsat:.3f}", law["window"],
                ])
            sub = entry["subthreshold"]
            weak.append([corner, device, f"{1e6 * sub['B']:.4g}", f"{sub['eta']:.3f}", f"{1e6 * sub['gamma']:.4g}"])
            strong_errors = [error(law["check"]), error(law["offset_grid"])] if law is not None else ["not fitted", "not fitted"]
            errors.append([
                corner, device, *strong_errors, error(sub["check_saturation"]), error(sub["offset_grid_saturation"]),
                error(sub["check_linear"]), error(sub["offset_grid_linear"]),
            ])
    return rows(strong), rows(weak), rows(errors)


def bias_table(fits: dict[str, dict]) -> str:
    table = [["corner", "device", "source, level (V)", "gate swing (V)", "drain swing (V)", "gate span G (V)", "drain span D (V)"]]
    for corner, content in fits.items():
        for entry in content.get("stage_input_drivers", []):
            bias = entry["bias"]
            table.append([
                corner, f"{entry['cell']} {entry['path']}", f"{bias['source']}, {bias['source_voltage']:g}",
                "{:g} to {:g}".format(*bias["gate_swing"]), "{:g} to {:g}".format(*bias["drain_swing"]),
                f"{bias['swept_vgs']:g}", f"{bias['swept_vds']:g}",
            ])
    return rows(table)


def tables(build: Path) -> tuple[str, ...]:
    fits = read(build)
    stages = law_tables(fits, "devices", "Vdsat at Vgs = V (V)")
    drivers = law_tables(fits, "stage_input_drivers", "Vdsat at the largest swept Vgs (V)")
    return (*stages, bias_table(fits), *drivers)


def main(build: str = "build") -> int:
    print("\n\n".join(tables(Path(build))))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
