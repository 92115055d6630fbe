# benches/study

Once-off study decks. They are not run by `signoff`, and each answers a question of the design review. Run one from a folder that holds the kit's `.spiceinit`, with `PDK=ihp-sg13g2` set; a deck that includes `build/wur.spice` runs from the project's root after `make wur`:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b mos_cap_2g4.sp
```

| Deck | Question | Result |
|---|---|---|
| `mos_cap_2g4.sp` | Does a single MOS capacitor model show the channel resistance of a long MOS filter capacitor at 2.4 GHz? | No. A 10 um by 53 um sg13_lv_nmos at 1.2 V on its gate shows 9.9 ohm as one device, 59.3 ohm cut into ten segments and 62.8 ohm cut into twenty (run with ngspice-45, typical corner). |
| `wur_ref_ramp.sp` | Does the reference of wur start at DC while the supply rises over 100 ms, at slow_cold, and does its start-up injector carry current on the way? | Yes, and no. The drain current of the reference's diode xm1 is 0.0008 nA at 10 ms (0.108 V), 0.030 nA at 20 ms, 1.15 nA at 30 ms, 7.85 nA at 40 ms, 10.8 nA at 60 ms and 12.7 nA at 100 ms; the injector xms never carries more than 0.00015 nA, because the reference starts from its own loop gain while the supply is still below the injector's threshold. The block draws 149.9 nA at the end (run with ngspice-45 on the schematic of the start-up issue). |
