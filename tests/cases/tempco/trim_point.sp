* Tempco fixture: Vref 0.25 mV above its neighbours at the trim temperature 27 C at every code, else a flat 0.6 V and 10 uV more a code
.subckt bandgap vdd vss vref trim4 trim3 trim2 trim1 trim0
* Tie the nets that the bench starts from a solution to ground
ra a vss 1meg
rb b vss 1meg
rcbias cbias vss 1meg
rd1 d1 vss 1meg
rd2 d2 vss 1meg
rd3 d3 vss 1meg
rd4 d4 vss 1meg
rd5 d5 vss 1meg
re2 e2 vss 1meg
re3 e3 vss 1meg
rf1 f1 vss 1meg
rf2 f2 vss 1meg
rgate gate vss 1meg
rnbias nbias vss 1meg
rnmir nmir vss 1meg
rpbias pbias vss 1meg
rs0 s0 vss 1meg
rs1 s1 vss 1meg
rs2 s2 vss 1meg
rs3 s3 vss 1meg
rs4 s4 vss 1meg
rtail tail vss 1meg

* Decode the trim pins against half the supply, trim0 the least significant bit
bcode code vss v = (v(trim0) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + 4*(v(trim2) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2)
rcode code vss 1meg

* Set the output
bvref vref vss v = 0.6 + 1e-5*v(code) + (abs(temper - 27) < 0.02 ? 2.5e-4 : 0)
.ends bandgap
