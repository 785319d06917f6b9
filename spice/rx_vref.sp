* rx_vref: slicer reference at VDD/2.  Equal resistors, 70 uA at 0.7 V (49 uW, about 0.003 pJ/bit
* at 16 Gb/s), and a decoupling capacitor that absorbs the slicers' kickback charge.
* Ports: vref vdd vss.  Thevenin resistance 2.5 kohm, time constant 2.5 ns.
.subckt rx_vref vref vdd vss
Rtop vdd vref {5k*rscale} $ upper half of the divider: 5 kohm keeps the current near 70 uA
Rbot vref vss {5k*rscale} $ lower half, equal, so vref = VDD/2 at every corner
Cdec vref vss {1p*cscale} $ decoupling: two slicers' kickback (about 0.5 fC each) moves vref well under 2 mV
.ends rx_vref
