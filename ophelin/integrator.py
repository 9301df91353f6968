import math
import sys
from dataclasses import dataclass

from ophelin import characterise, devices, spice
from ophelin.system import DesignError, load_toml

DESIGN = spice.ROOT / "designs" / "lossy_integrator.toml"

KEYS = {
    "target": ("f0", "temp"),
    "kit": ("name", "corner"),
    "capacitor": ("device", "w", "l", "units"),
    "loop": ("device", "w", "l", "units", "vsd"),
}


@dataclass(frozen=True)
class Design:
    f0: float
    temp: float
    kit: str
    corner: str
    cap_device: str
    cap_w: float
    cap_l: float
    cap_units: int
    loop_device: str
    loop_w: float
    loop_l: float
    loop_units: int
    loop_vsd: float


@dataclass(frozen=True)
class HandCalculation:
    c_int: float
    n: float
    ut: float
    i_f: float
    pole_hz: float
    slope_runs: tuple


def read_design(path=DESIGN):
    table = load_toml(path)

    missing = [
        f"{section}.{key}"
        for section, keys in KEYS.items()
        for key in keys
        if not isinstance(table.get(section), dict) or key not in table[section]
    ]
    if missing:
        raise DesignError(f"design file {path} lacks {', '.join(missing)}")

    target, kit, capacitor, loop = (table[section] for section in KEYS)
    try:
        return Design(
            f0=float(target["f0"]),
            temp=float(target["temp"]),
            kit=str(kit["name"]),
            corner=str(kit["corner"]),
            cap_device=str(capacitor["device"]),
            cap_w=float(capacitor["w"]),
            cap_l=float(capacitor["l"]),
            cap_units=int(capacitor["units"]),
            loop_device=str(loop["device"]),
            loop_w=float(loop["w"]),
            loop_l=float(loop["l"]),
            loop_units=int(loop["units"]),
            loop_vsd=float(loop["vsd"]),
        )
    except (TypeError, ValueError) as error:
        raise DesignError(f"design file {path} holds a value of the wrong type: {error}") from None


def hand_calculation(design, table=None):
    c_int = devices.mim_capacitance(design.kit, design.cap_device, design.cap_w, design.cap_l, design.cap_units)
    ut = devices.thermal_voltage(design.temp)
    w0 = 2 * math.pi * design.f0

    # I_f sets the current density and so n, so n is found again at each new I_f
    n, runs = characterise.settled_slope_factor(
        lambda n: w0 * c_int * n * ut, design.loop_w, design.loop_l, design.temp, design.corner,
        units=design.loop_units, vsd=design.loop_vsd, kit=design.kit,
        device=design.loop_device, table=table,
    )

    i_f = w0 * c_int * n * ut
    pole_hz = i_f / (2 * math.pi * c_int * n * ut)
    return HandCalculation(c_int, n, ut, i_f, pole_hz, runs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    design = read_design(argv[0] if argv else DESIGN)
    hand = hand_calculation(design)
    for current, n in hand.slope_runs:
        print(f"slope run at {current:.4e} A = {n:.5f}")
    print(f"c_int = {hand.c_int:.5e}")
    print(f"n = {hand.n:.5f}")
    print(f"ut = {hand.ut:.6e}")
    print(f"i_f = {hand.i_f:.5e}")
    print(f"pole_hz = {hand.pole_hz:.4f}")


if __name__ == "__main__":
    main()
