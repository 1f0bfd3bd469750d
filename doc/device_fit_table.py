# writes the two result tables of doc/device_fit.rst from build/fit/CORNER.json
import json
import sys
from pathlib import Path

from closed_form_table import rows

CORNERS = ("typ", "slow", "fast", "subvt")


def unseen(figures: dict) -> str:
    return f"{figures['median_pct']:.1f} / {figures['max_pct']:.1f} ({figures['count']})"


def tables(build: Path) -> tuple[str, str]:
    strong = [["corner", "device", "VT (V)", "K (mA/V^alpha)", "alpha", "lambda (1/V)", "Pv (V^(1-alpha/2))", "unseen error, median / largest, % (points)"]]
    weak = [["corner", "device", "B (uA)", "eta", "gamma (uA/V)", "unseen error above 4 Ut, median / largest, % (points)", "unseen error below 4 Ut, median / largest, % (points)"]]
    for corner in CORNERS:
        content = json.loads((build / "fit" / f"{corner}.json").read_text())
        for entry in content["devices"]:
            device = f"{entry['cell']} {entry['path']}"
            law = entry.get("strong_inversion")
            if law is not None:
                strong.append([
                    corner, device, f"{law['VT']:.3f}", f"{1e3 * law['K']:.3f}", f"{law['alpha']:.2f}", f"{law['lam']:.3f}",
                    f"{law['Pv']:.3f}", unseen(law["unseen"]),
                ])
            sub = entry["subthreshold"]
            weak.append([
                corner, device, f"{1e6 * sub['B']:.4g}", f"{sub['eta']:.3f}", f"{1e6 * sub['gamma']:.4g}",
                unseen(sub["unseen_saturation"]), unseen(sub["unseen_linear"]),
            ])
    return rows(strong), rows(weak)


def main(build: str = "build") -> int:
    strong, weak = tables(Path(build))
    print(strong)
    print()
    print(weak)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
