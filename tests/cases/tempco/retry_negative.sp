* Tempco fixture: Vref -5 V at -40, -35 and -30 C exactly, else a flat 0.6 V less 10 uV a code
.subckt bandgap vdd vss vref trim4 trim3 trim2 trim1 trim0
* Tie the nodeset nets to ground
rgate gate vss 1meg
rcbias cbias vss 1meg
rpbias pbias vss 1meg
rnbias nbias vss 1meg
ra a vss 1meg
rb b vss 1meg

* Decode the trim pins against half the supply, trim0 the least significant bit
bcode code vss v = (v(trim0) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + 4*(v(trim2) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2)
rcode code vss 1meg

* Set the output
bvref vref vss v = ((temper < -29.999) && (abs(temper - floor(temper + 0.5)) < 0.001)) ? -5 : 0.6 - 1e-5*v(code)
.ends bandgap
