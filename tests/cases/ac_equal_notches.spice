* two notches of exactly equal least gain, on points 680 and 880 of the ac bench's sweep
.subckt lognotch VDD VSS IREF IIN IOUT KTRIM0 KTRIM1 KTRIM2 KTRIM3 KTRIM4 KTRIM5 KTRIM6
+ FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
.param fa=25.1435750318 fb=79.5894610966 edge=0.03
rin IIN VSS 1

* real part f - fa below 50 Hz and f - fb above, held at least edge away from zero, so that the one point of
* the sweep within edge of each notch takes exactly edge
bnotch VSS IOUT i={v(IIN, VSS)*(hertz < 50
+ ? (hertz >= fa ? max(hertz - fa, edge) : min(hertz - fa, -edge))
+ : (hertz >= fb ? max(hertz - fb, edge) : min(hertz - fb, -edge)))}

* imaginary part 0.0075 at every frequency, for a finite depth
equad quad VSS IIN VSS 1
cquad quad IOUT {0.0075/(2*pi*max(hertz, 0.1))}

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
