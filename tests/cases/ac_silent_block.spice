* a stand-in of lognotch that sources nothing into IOUT
.subckt lognotch VDD VSS IREF IIN IOUT KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
rin IIN VSS 1
rref IREF VSS 1meg
rk0 KTRIM0 VSS 1meg
rk1 KTRIM1 VSS 1meg
rk2 KTRIM2 VSS 1meg
rk3 KTRIM3 VSS 1meg
rk4 KTRIM4 VSS 1meg
rk5 KTRIM5 VSS 1meg
rk6 KTRIM6 VSS 1meg
rf0 FTRIM0 VSS 1meg
rf1 FTRIM1 VSS 1meg
rf2 FTRIM2 VSS 1meg
rf3 FTRIM3 VSS 1meg
rf4 FTRIM4 VSS 1meg
rf5 FTRIM5 VSS 1meg
.ends lognotch
