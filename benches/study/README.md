# benches/study

Once-off study decks. They are not run by `signoff`, and each answers a question of the design review. Run one from a folder that holds the kit's `.spiceinit`, with `PDK=ihp-sg13g2` set:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b mos_cap_2g4.sp
```

| Deck | Question | Result |
|---|---|---|
| `mos_cap_2g4.sp` | Does a single MOS capacitor model show the channel resistance of a long MOS filter capacitor at 2.4 GHz? | No. A 10 um by 53 um sg13_lv_nmos at 1.2 V on its gate shows 9.9 ohm as one device, 59.3 ohm cut into ten segments and 62.8 ohm cut into twenty (run with ngspice-45, typical corner). |
