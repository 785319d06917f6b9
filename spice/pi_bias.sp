* pi_bias: NMOS mirror from the bench bias current to the interpolator's CML tails.
*
* Ports: iref nbias vdd vss
*   iref   bias current in (sunk here), about 27 uA from a source with finite output resistance
*   nbias  gate voltage of every CML tail: one lvt fin at nbias carries iref/6 (the subset unit)
*
* iref flows into a diode-connected 6-fin lvt device; its gate is nbias.  The unit tails of the
* subsets (1 fin), the pi_avg tails (32 fins) and the keep-alive tails (1 rvt fin) mirror it.
* A decoupling capacitor holds nbias against the kick of the tails' drains switching at 8 GHz
* (about 200 lvt fins of gate hang on nbias).

.subckt pi_bias iref nbias vdd vss
NM1 iref iref vss vss nmos_lvt l=20n nfin=6 delvtrand={agauss(0,mm,1)} $ diode: 6 fins, so a 1-fin unit tail carries iref/6 (about 4.5 uA)
Rg iref nbias {2k*rscale} $ with Cd a 0.4 ns low-pass between the diode and the tail gates: no DC drop (gates draw no current)
Cd nbias vss {200f*cscale} $ decoupling: holds nbias against the tails' 8 GHz drain-to-gate kick
.ends pi_bias
