#!/usr/bin/env python3
# ------------------------------------------------------------------
# well_network.py   diode unit current with and without the kit's bulk network
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
WORK = ROOT / "build" / "well_network"
VOLTS = (1.0, 1.5, 2.0)


def kit_copy(zeroed):
    """Model folder with links to the kit; with zeroed, the HV PMOS card has no bulk network."""
    folder = WORK / ("zeroed" if zeroed else "kit")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # Files that include others are copied, since ngspice finds an include beside the real file.
    for path in (KIT / "models").iterdir():
        if path.name.startswith(("corner", "sg13g2_moshv_mod")):
            shutil.copy(path, folder / path.name)
        else:
            (folder / path.name).symlink_to(path)
    if zeroed:
        card = folder / "sg13g2_moshv_parm.lib"
        text = card.resolve().read_text()
        card.unlink()
        # Only the non-RF PMOS card of the diode unit changes, so the NMOS cards keep theirs.
        start = text.index(".model sg13g2_hv_pmos_psp ")
        end = text.index(".model", start + 10)
        body = re.sub(r"(rbulko|rwello)(\s*=\s*)'[^']*'", r"\1\2'1e-9 * ng/w'", text[start:end])
        body = re.sub(r"(rjunso|rjundo)(\s*=\s*)'[^']*'", r"\1\2'1e-6 * l/w'", body)
        card.write_text(text[:start] + body + text[end:])
    return folder


def run(models):
    lines = [f"* diode unit forward, models in {models.name}",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f'.include "{ROOT}/circuits/fujclamp_diode_unit.sp"',
             ".temp 27",
             "xunit a 0 0 fujclamp_diode_unit",
             "va a 0 1",
             ".control"]
    for volts in VOLTS:
        lines += [f"alter va dc={volts}", "op", f"print -i(va)"]
    lines += [".endc", ".end"]
    deck = WORK / f"{models.name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    init = WORK / ".spiceinit"
    init.write_text("".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=WORK,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(WORK)})
    found = [float(value) for value in re.findall(r"^-i\(va\) = (\S+)", done.stdout, re.M)]
    if done.returncode != 0 or len(found) != len(VOLTS):
        sys.exit(f"well_network: ngspice failed on {deck}\n{done.stdout[-2000:]}")
    return found


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    kit, zeroed = run(kit_copy(False)), run(kit_copy(True))
    print("diode unit forward current at 27 C, tt (schematic)")
    print(f"{'V_AK':>6} {'kit card (A)':>14} {'no bulk network (A)':>20}")
    for volts, with_network, without in zip(VOLTS, kit, zeroed):
        print(f"{volts:6.2f} {with_network:14.4g} {without:20.4g}")


if __name__ == "__main__":
    main()
