# writes the three tables of the Results section of the Device fit document from build/fit/CORNER.json
import json
import sys
from pathlib import Path

from closed_form_table import rows

CORNERS = ("typ", "slow", "fast", "subvt")


def error(figures: dict) -> str:
    return f"{figures['median_pct']:.1f} / {figures['max_pct']:.1f} ({figures['count']})"


def tables(build: Path) -> tuple[str, str, str]:
    strong = [["corner", "device", "VT (V)", "K (mA/V^alpha)", "alpha", "lambda (1/V)", "Pv (V^(1-alpha/2))", "Vdsat at Vgs = V (V)", "window"]]
    weak = [["corner", "device", "B (uA)", "eta", "gamma (uA/V)"]]
    errors = [[
        "corner", "device", "strong inversion, check", "strong inversion, unseen", "above 4 Ut, check", "above 4 Ut, unseen",
        "below 4 Ut, check", "below 4 Ut, unseen",
    ]]
    for corner in CORNERS:
        content = json.loads((build / "fit" / f"{corner}.json").read_text())
        supply = content["corner"]["vdd"]
        for entry in content["devices"]:
            device = f"{entry['cell']} {entry['path']}"
            law = entry.get("strong_inversion")
            if law is not None:
                Vdsat = law["Pv"] * (supply - law["VT"]) ** (law["alpha"] / 2)
                strong.append([
                    corner, device, f"{law['VT']:.3f}", f"{1e3 * law['K']:.3f}", f"{law['alpha']:.2f}", f"{law['lam']:.3f}",
                    f"{law['Pv']:.3f}", f"{Vdsat:.3f}", law["window"],
                ])
            sub = entry["subthreshold"]
            weak.append([corner, device, f"{1e6 * sub['B']:.4g}", f"{sub['eta']:.3f}", f"{1e6 * sub['gamma']:.4g}"])
            strong_errors = [error(law["check"]), error(law["unseen"])] if law is not None else ["not fitted", "not fitted"]
            errors.append([
                corner, device, *strong_errors, error(sub["check_saturation"]), error(sub["unseen_saturation"]),
                error(sub["check_linear"]), error(sub["unseen_linear"]),
            ])
    return rows(strong), rows(weak), rows(errors)


def main(build: str = "build") -> int:
    print("\n\n".join(tables(Path(build))))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
