import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "generators"))

from parts import NMOS, main  # noqa: E402


def build(design, name, Cell):
    cell = Cell(name, ["VDD", "VSS", "IREF", "IIN", "IOUT"])
    cell.mos("NA", NMOS, "IIN", "IIN", "VSS", "VSS", 2.5, 10)
    cell.mos("NA", NMOS, "IOUT", "IIN", "VSS", "VSS", 2.5, 10)
    return cell


main(sys.argv, build, "duplicate_name_generator.py")
