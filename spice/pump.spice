.subckt pump charge discharge nbias en out vdd vss

* ENABLE INVERTER
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum drive, only gates on enb
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts its off current in normal operation

* Each mirror unit works at about 0.1 V drain voltage under a cascode, as the self-cascoded
* diode in the bias block does, so the copies match it over the whole output range. The output
* cascodes take separate gate biases, because a self-cascode there would be four times wider.

* NMOS TO PMOS LEG, 1x
xnleg nlegm nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS unit, 5 uA, since a half-size leg copies the unit 12% low
xnlegc ncut nbias nlegm vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ same self-cascode as the bias diode, so this leg needs no ncas to start
xncut pgate en ncut vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacks an off device in the leg at en low, in the drain so it adds no degeneration
xpdio pmid pgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS unit, 1.25 uA/sq
xpdioc pgate pcas pmid vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode unit, the diode is taken below it

* CASCODE BIASES, QUARTER CURRENT
xpnc ncas pgate vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ quarter PMOS unit, 1.25 uA
xncd ncas ncas vss vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets about 0.1 V across the NMOS units, narrower than a quarter unit to lift ncas and match the sink to the source
xnpc npcut nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ quarter NMOS unit, 1.25 uA
xnpcut pcas en npcut vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacks an off device in the leg at en low, in the drain so it adds no degeneration
xpcd pcas pcas vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets about 0.1 V across the PMOS units
xcncas ncas vss cap_cmim w=10u l=10u $ 0.15 pF holds the cascode gate through switch edges
xcpcas pcas vdd cap_cmim w=10u l=10u $ 0.15 pF holds the cascode gate through switch edges

* SOURCE, 3x
xpsrc pm1 pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ three PMOS units
xpsrcc psrc pcas pm1 vdd sg13_lv_pmos w=24u l=0.5u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ three cascode units
xpsw out charge psrc vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ on while charge is low, short L for a small gate charge and drop
xpswd dummy chargeb psrc vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copy of the output switch

* SINK, 3x
xnsnk nm1 nbias vss vss sg13_lv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ three NMOS units
xnsnkc nsnk ncas nm1 vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ three cascode units
xnsw out discharge nsnk vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on while discharge is high, short L for low leakage into out
xnswd dummy dischargeb nsnk vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of the output switch

* STEERING DRIVE
* Both sources run all the time and are steered into dummy while idle, so psrc and nsnk stay
* at the voltage they take in a pulse and put no charge into out when a switch closes.
xcin chargeb charge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one switch gate
xcip chargeb charge vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one switch gate
xdin dischargeb discharge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one switch gate
xdip dischargeb discharge vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one switch gate

* DUMMY FOLLOWER
* A unity-gain amplifier holds dummy at out. It only carries the difference of the two idle
* currents, so a long one-sided pulse in acquisition runs dummy towards a rail until both sides
* idle again. Near lock the pulses are short and 0.5 pF keeps dummy close to out.
* Two five-transistor amplifiers share the output. The PMOS pair serves the low end of the range
* and the NMOS pair the top end, and both run in the middle.
* Each tail takes 10 uA, because near VDD - 0.25 V the idle source stack leaves saturation and
* loads dummy with up to 20 uS, which the NMOS pair's gm must outweigh.
xftail ftail pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ two PMOS units, 10 uA
xfinp fmir out ftail ftail sg13_lv_pmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ own well, 0.16 uA/sq, weak inversion for a low Vsg
xfinm dummy dummy ftail ftail sg13_lv_pmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ own well, 0.16 uA/sq, weak inversion for a low Vsg
xfmd fmir fmir vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror load
xfmo dummy fmir vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror load
xfntail fntail nbias vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two NMOS units, about 10 uA without a cascode
xfninp fncut out fntail vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ 0.16 uA/sq, weak inversion for a low Vgs at the bottom of its range
xfninm dummy dummy fntail vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ 0.16 uA/sq, weak inversion for a low Vgs at the bottom of its range
xfncut fncut enb pmir pmir sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ own well, cuts the input device's leak from the held mirror at en low
xfpmd pmir pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ mirror load, 0.31 uA/sq for a low Vsg
xfpmo dummy pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u $ mirror load, 0.31 uA/sq for a low Vsg
xcdummy dummy vss cap_cmim w=18u l=18u $ 0.5 pF, dominant pole and charge reservoir for the switch edges

* POWER-DOWN
xppu pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls the PMOS mirror gates to vdd at en low
xnpd nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second hold on nbias, so the pump is safe on its own
xfpd fmir enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the follower mirror off at en low
xfnpd fntail enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the NMOS pair's tail at en low
xfppu pmir en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the PMOS mirror off at en low
xdpd dummy enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds dummy, psrc and nsnk at vss at en low
.ends pump
