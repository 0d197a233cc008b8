* Tempco fixture: Vref rises 0.1 mV a code to 0.6 V at code 16, which lies 10 mV lower when solved from code 0 and on the line when solved from code 17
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

* Decode the trim pins against half the supply, trim0 the least significant bit
bcode code vss v = (v(trim0) > v(vdd)/2) + 2*(v(trim1) > v(vdd)/2) + 4*(v(trim2) > v(vdd)/2) + 8*(v(trim3) > v(vdd)/2) + 16*(v(trim4) > v(vdd)/2)
rcode code vss 1meg

* Node tail has a root at the code in volts. At code 16 it has a second root at -1 V, which
* Newton reaches from the solution of code 0, at 0 V, but not from that of code 17, at 17 V;
* elsewhere the second root lies at -1000 V
btail tail vss i = 1e-6*(v(tail) - v(code))*(v(tail) - (abs(v(code) - 16) < 0.5 ? -1 : -1000))

* Set the output, 10 mV lower while tail sits on its second root
bvref vref vss v = 0.6 + 1e-4*(v(code) - 16) - (v(tail) < v(code) - 0.5 ? 0.01 : 0)
.ends bandgap
