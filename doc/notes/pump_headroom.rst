Pump current sagged at low control voltage
==========================================

With plain L = 2 um mirrors, the sink current fell 10.4% at vctrl = 0.25 V in a hand run of the pump sweep at typical. The rule is that both pump currents stay within 10% of the corner's own current from 0.25 V to VDD - 0.3 V.

The output conductance of the mirror stays high even at long L, because of drain-induced barrier lowering, so the current follows the drain voltage.

We cascoded both outputs, with the mirror units kept near 0.1 V of drain voltage so that they match a self-cascoded diode in the bias block. Two further failures were met on the way, in hand runs at the slow and typical corners, and fixed:

- The pump current at the slow corner was only 0.55x of typical, because mirror devices at 0.1 V copied a plain diode sitting at 0.35 V. The self-cascoded diode in the bias block brought it to 0.68x.
- The pump could not start, because the cascode bias depended on the PMOS gate, which in turn depended on that cascode bias. The NMOS-to-PMOS leg now takes a self-cascode biased from nbias alone.

The sweep at each corner is kept in *Pump sweep*.
