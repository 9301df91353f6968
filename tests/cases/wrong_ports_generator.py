import sys

with open(sys.argv[2], "w") as file:
    file.write(".subckt lossy_integrator VDD VSS IIN IREF IOUT\n.ends\n")
