* pi_avg: phase-averaging CML stage of the interpolator.
*
* Ports: ap an bp bn op on nbias vdd vss
*   ap, an   differential output of subset A (0/90 degrees, code c)
*   bp, bn   differential output of subset B (45/135 degrees, code c - 32): nominally the same phase
*   op, on   differential CML output, op - on in phase with the mean of (ap - an) and (bp - bn)
*   nbias    tail bias from pi_bias
*
* Two NMOS pairs on equal tails share one resistive load, so the output is the equal-weight sum of
* the two subsets.  Their 90-degree-periodic interpolation errors are offset by 45 degrees of code
* and of opposite sign, and the sum's phase sits between them: phase averaging, as in "Multi-Rate
* SerDes Transceiver for IEEE 1394b Applications", section 2.2 (Clock and Data Recovery).
* Inputs are CML near 0.55 V common mode with about 0.3 V swing; the output drives pi_c2c's
* AC-coupled inputs.

.subckt pi_avg ap an bp bn op on nbias vdd vss
NA1 on ap sa vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm,1)} $ pair A: 12 slvt fins switch 145 uA fully with 0.3 V of input swing, a modest load on subset A
NA2 op an sa vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm,1)} $ pair A other half: matched
NB1 on bp sb vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm,1)} $ pair B: equal to pair A (equal weights)
NB2 op bn sb vss nmos_slvt l=20n nfin=12 delvtrand={agauss(0,mm,1)} $ pair B other half: matched
NTA sa nbias vss vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ tail A: 32 of the subset's units (about 145 uA), equal to tail B
NTB sb nbias vss vss nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mm,1)} $ tail B: equal to tail A
Rlp vdd op {1000*rscale} $ 290 uA x 1000 ohm: about 0.3 V swing into pi_c2c, as the subsets
Rln vdd on {1000*rscale} $ matched to Rlp
Clp op vss {5f*cscale} $ small: the two inputs are nearly in phase, the stage only sums and smooths
Cln on vss {5f*cscale} $ matched to Clp
Cw_sa sa vss {0.15f*wire*cscale}
Cw_sb sb vss {0.15f*wire*cscale}
.ends pi_avg
