import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "generators"))

from parts import NMOS, Cell, write  # noqa: E402

cell = Cell("lossy_integrator", ["VDD", "VSS", "IREF", "IIN", "IOUT"])
cell.mos("NA", NMOS, "IIN", "IIN", "VSS", "VSS", 2.5, 10)
cell.mos("NA", NMOS, "IOUT", "IIN", "VSS", "VSS", 2.5, 10)
write(cell.module, sys.argv[2], "duplicate_name_generator.py", sys.argv[1])
