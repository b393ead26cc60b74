.subckt pump charge discharge nbias en out vdd vss
* charge is active low (PMOS switch gate), discharge is active high (NMOS switch gate).

* ENABLE INVERTER
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum drive, only gates on enb
xinvp enb en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ L 0.3 cuts its off current in normal operation

* Each mirror unit works at about 0.1 V drain voltage under a cascode, as the self-cascoded
* diode in the bias block does, so the copies match it over the whole output range. The output
* cascodes take separate gate biases, because a self-cascode there would be four times wider
* and the charge on its drain, shared into out at every switch edge, would shift the phase.

* NMOS TO PMOS LEG, 1x
xnleg nlegm nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ NMOS unit
xnlegc ncut nbias nlegm vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ same self-cascode as the bias diode, so this leg needs no ncas to start
xncut pgate en ncut vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacks an off device in the leg at en low, in the drain so it adds no degeneration
xpdio pmid pgate vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS unit, 0.6 uA/sq for a low Vdsat at the top of the range
xpdioc pgate pcas pmid vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode unit, the diode is taken below it

* CASCODE BIASES, HALF CURRENT
xpnc ncas pgate vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ half PMOS unit, 2.5 uA
xncd ncas ncas vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets about 0.1 V across the NMOS units
xnpc npcut nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half NMOS unit, 2.5 uA
xnpcut pcas en npcut vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacks an off device in the leg at en low, in the drain so it adds no degeneration
xpcd pcas pcas vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets about 0.1 V across the PMOS units
xcncas ncas vss cap_cmim w=10u l=10u $ 0.15 pF absorbs the kick from the switched cascode drains
xcpcas pcas vdd cap_cmim w=10u l=10u $ 0.15 pF absorbs the kick from the switched cascode drains

* SOURCE, 3x
xpsrc pm1 pgate vdd vdd sg13_lv_pmos w=24u l=2u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ three PMOS units
xpsrcc psrc pcas pm1 vdd sg13_lv_pmos w=24u l=0.5u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ three cascode units, kept small for charge sharing
xpsw out charge psrc vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ short L for low leakage into out

* SINK, 3x
xnsnk nm1 nbias vss vss sg13_lv_nmos w=12u l=2u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ three NMOS units
xnsnkc nsnk ncas nm1 vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ three cascode units, kept small for charge sharing
xnsw out discharge nsnk vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short L for low leakage into out

* POWER-DOWN
xppu pgate en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls the PMOS mirror gates to vdd at en low
xnpd nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second hold on nbias, so the pump is safe on its own
.ends pump
