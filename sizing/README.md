# Sizing

The first-cut sizes of the VCO legs, the pump mirrors and the loop filter come from two kinds of table that we generate from the kit's own models in ngspice. The gm/ID tables hold sg13_lv NMOS and PMOS at W = 1 um and L = 0.13, 0.3, 0.5 and 1 um, with |VDS| at half the supply and |VGS| swept across it. The delay tables hold one current-starved stage of the ring (starving NMOS and PMOS around an inverter, loaded by the next stage and 3 fF of wire) against its starving current from 1 to 40 uA. Both are made at the three signoff corners (typical tt 1.2 V 27 C, slow ss 1.08 V -40 C, fast ff 1.32 V 105 C).

## Running

```
python3 sizing/tables.py    # about 25 s, two ngspice runs at a time
python3 sizing/size.py      # under 1 s
```

`tables.py` needs `ngspice` on the path and the kit under `$PDK_ROOT/ihp-sg13g2` . Every run writes its deck in a temporary folder, and only the CSV files in `tables/` are kept. Each starts with a line naming its generator, so regenerate them rather than editing them. The stage geometry sits in `STAGE` at the top of `tables.py`, and the tables must be regenerated when the ring's devices change.

`size.py` prints every size with its basis. `loop.py` holds the loop constants and the Holladay filter, with |Kvco| in Hz/V as measured at the typical lock point. `KVCO_HZ_PER_V` is copied from the model bench's figure kvco_mhz_per_v at typical, the slope of f(vctrl) fitted over 20 mV either side of the lock point, and `tests/test_loop_filter.py` then checks that `spice/loop_filter.spice` matches it within 1%. To resize, copy the new figure in, run `python3 sizing/size.py`, and take its R1 segment length and cap_cmim side into the netlist.

## Notes

- The continuous-time phase margin uses a phase detector gain of Icp/(2 pi) A/rad and a VCO gain of 2 pi Kvco rad/s/V, so it reproduces the 53 deg at 354 kHz for 140 MHz/V of *ANGLECLOCK architecture* (Loop design at typical).
- The VCO rows per corner are estimates from tables taken at |VDS| = VDD/2. The control leg PMOS runs nearer 0.3 V, so the vco_tune bench has the final word.
- The resistor and capacitor equations in `kit.py` follow the kit's rppd and cap_cmim subcircuits, including the rppd end resistance and the r3_cmc width offset. The tests compare them with ngspice operating points.
- No NMOS length in the table keeps a plain pump sink mirror within 5% over the 0.65 V control range (26.7% at L = 1 um, printed by `python3 sizing/size.py`), so the sink side needs a cascode. The PMOS source side at L = 1 um stays within 4.6%.
