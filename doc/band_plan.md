# Band plan study

We looked for a band plan in which the switched loads carry the spread of process and temperature and
the line is starved only lightly, as "Deskew DLL: architecture" §9 asks (design review F1). The study
does not change the cells. `aids/band_plan.py` builds a copy of the stage, the bias cell and the line
in its run folder, one line per band with that band's loads tied on, and reads it on the line bench's
forward path (receiver, converter, buffer and the 150 fF spine) with the bench's own deck and readers.
The copy of today's stage reproduces the line bench's band ends at ff 105 °C to 0.1 ps.

## Plan

The stage keeps today's devices (input pair 4 fins, tail 4, each load half 2), so the bias cell is
unchanged. The band loads grow in eight thermometer steps, and the top of tuning comes down 45 mV.

| Item | Today | Plan (`eight_e`) |
|---|---|---|
| Bands | 4 (B0..B2) | 8 (B0..B6) |
| Fixed load per output | 1.0 fF | 0.8 fF |
| Switched steps per output | 0.45, 0.75, 1.05 fF | 0.14, 0.25, 0.35, 0.53, 0.67, 0.92, 1.23 fF |
| Switch fins (NMOS and PMOS each) | 2, 2, 2 | 2, 2, 2, 2, 3, 4, 5 |
| Band loads (sum of steps) | 0, 0.45, 1.20, 2.25 fF | 0, 0.14, 0.39, 0.74, 1.27, 1.94, 2.86, 4.09 fF |
| Lower trip | VDD − 0.40 V | VDD − 0.40 V |
| Top of tuning | VDD − 0.28 V | VDD − 0.325 V |
| Upper trip | VDD − 0.22 V | VDD − 0.285 V |
| Transistors per stage | 25 | 49 |

The steps are about 1.18× at the light bands and 1.20× at the heavy ones. The hot corners set them,
because the window that tunes 1.6:1 at 0 °C tunes only 1.23–1.35:1 at 105 °C. The first step is the
smallest, because a small capacitor behind its switch is worth more per fF (about 115 ps/fF at ff
105 °C against 60–90 ps/fF for the larger steps). The seven pairs of off switches add 14 ps to band 0
at ff 105 °C (139.5 against 125.1 ps), and the lighter fixed load takes 6 ps of it back.

## Figures

Delays are the forward path's, with a running reference: the lower end at the lower trip with T_min,
the upper end at the top of tuning with T_max. h is 30 ps. The picked bands are those the search picks
for some period from T_min to T_max at that condition. Runs: `python3 aids/band_plan.py --plan eight_e
--corner C --temp T --dead none`, with `--power` at tt 0 °C.

| Corner | Temp | Largest ratio | Smallest overlap next to a picked band | Band 0 margin | Top reach / 3σ estimate | Picked bands |
|---|---|---|---|---|---|---|
| tt 0.70 V | 0 °C | 1.59 | 61 %, 61 ps | 110.1 ps | band 7 passes no T_max clock at its top | 2–4 |
| tt 0.70 V | 105 °C | 1.33 | 30 %, 16 ps | 108.7 ps | 359.1 / 151.3 ps | 2–4 |
| ss 0.665 V | 0 °C | 1.60 | 60 %, 62 ps | 53.2 ps | not needed (band 7 dead at T_min) | 1–3 |
| ss 0.665 V | 105 °C | 1.30 | 25 %, 14 ps | 50.1 ps | not needed (band 7 dead at T_min) | 1–3 |
| ff 0.735 V | 0 °C | 1.59 | 63 %, 77 ps | 150.0 ps | 288.5 / 198.3 ps | 4–6 |
| ff 0.735 V | 105 °C | 1.35 | 36 %, 25 ps | 149.2 ps | 150.7 / 112.3 ps | 4–6 |

The ratio over the picked bands is at most 1.59:1 (ff 0 °C, band 6). Over every pair of bands with
both ends read, the overlap is at least 22 % (tt 105 °C, bands 6 and 7) and 9.5 ps (ff 105 °C, bands 0
and 1). At ss 0 and 105 °C band 6's running edges at the lower trip settle 85–95 ps earlier than its first
edge from rest (709 ps at ss 0 °C), more than the quarter period the bench's reader allows, so its lower
end was read by hand from the last edges of the same run (`--bands 6 7 --settle 4`). "Dead" means the
band passes no clock there, and "unsettled" that its edges at the top are still irregular after four
periods. The line and bias draw 0.841 mW at the
3.2 GHz lock point at tt 0 °C (band 2, VCTRL 0.3458 V), against 1.09 mW today, because the lock point
sits higher in a band's tuning.

Each band's end-to-end delay by condition (ps, lower trip to top):

| Band | tt 0 °C | tt 105 °C | ss 0 °C | ss 105 °C | ff 0 °C | ff 105 °C |
|---|---|---|---|---|---|---|
| 0 | 172.4–251.0 | 173.8–216.1 | 229.3–333.3 | 232.4–286.8 | 132.5–192.0 | 133.3–165.7 |
| 1 | 203.6–303.0 | 203.9–257.3 | 271.1–402.5 | 273.2–341.7 | 156.6–232.4 | 156.1–197.3 |
| 2 | 242.3–367.4 | 241.1–308.3 | 323.8–489.3 | 324.5–410.7 | 185.6–281.3 | 183.7–235.6 |
| 3 | 287.7–442.9 | 284.6–368.0 | 385.4–587.9 | 383.6–490.9 | 219.2–337.7 | 215.7–280.1 |
| 4 | 344.2–535.7 | 338.5–442.5 | 459.4–705.5 | 453.7–586.4 | 260.6–407.6 | 255.0–334.9 |
| 5 | 413.3–645.3 | 403.7–532.3 | 547.7–877.6 | 539.6–701.5 | 313.6–495.5 | 305.1–404.8 |
| 6 | 496.9–790.0 | 482.4–640.7 | 624–dead | 607–unsettled | 381.1–604.1 | 368.6–493.2 |
| 7 | 611.7–dead | 605.3–805.8 | dead | dead | 461.1–735.2 | 443.5–597.4 |

## Dead levels

The dead levels come from plan `eight_c`, the same stage with the top 10 mV lower and bands 1–7
carrying 0.04 fF more, run with the dead-level search on a 10 mV grid from the lower trip to VDD (the
line bench's `dead_runs`, T_min then T_max in one transient). The dead level of a band does not depend
on the window, and the lighter loads of `eight_e` can only raise it by a few mV.

| Corner | Temp | Dead level, bands 0–7 (V) | Upper trip + 60 mV | Worst picked band |
|---|---|---|---|---|
| tt 0.70 V | 0 °C | 0.470, 0.460, 0.440, 0.430, 0.410, 0.390, 0.370, 0.340 | 0.475 V | −65 mV (band 4) |
| tt 0.70 V | 105 °C | 0.610, 0.550, 0.520, 0.490, 0.460, 0.440, 0.400, 0.360 | 0.475 V | −15 mV (band 4) |
| ss 0.665 V | 0 °C | 0.415, 0.405, 0.385, 0.365, 0.345, 0.325, 0.295, none | 0.440 V | −75 mV (band 3) |
| ss 0.665 V | 105 °C | 0.495, 0.465, 0.435, 0.415, 0.385, 0.355, 0.315, none | 0.440 V | −25 mV (band 3) |
| ff 0.735 V | 0 °C | 0.525, 0.515, 0.495, 0.485, 0.465, 0.455, 0.435, 0.415 | 0.510 V | −75 mV (band 6) |
| ff 0.735 V | 105 °C | 0.735, 0.735, 0.655, 0.585, 0.545, 0.515, 0.475, 0.455 | 0.510 V | −35 mV (band 6) |

"None" means the band passes no T_min clock even at the lower trip. At 0 °C a band dies where its delay reaches about 2 to 2.5 T_min, whatever its load, so the dead
level falls about 20 mV a band. Against the upper trip plus 60 mV the dead row fails at every
condition, for the picked bands by 15 to 75 mV. With the upper trip's 3σ as the pump bench now
measures it (about 19 mV) the picked bands pass at 105 °C (+6 to +26 mV) and fail at 0 °C (−24 mV at
tt, −34 mV at ss and ff). Only bands 0 and 1 at ff 105 °C pass a clock at VDD. Load steps cannot move
this. More gain per stage, or more stages at the same power, is what is left.

## Under mismatch

No seeds were run. We expect 15 mV per device to act as follows.

- Band 0 keeps today's stage and trip, so it should spread as today (10–15 ps σ at ss 0 °C). Its
  nominal margin is 53.2 ps at the trip plus 30 ps, so the worst of 20 seeds should lie near 23–33 ps,
  just above the 20 ps limit. A fixed load of 0.75 fF should buy about 5 ps if needed (estimate).
- The top band's 3σ estimate at ff 105 °C (112 ps) takes 10 mV σ of the line's level against VBP
  times the slope at the top (2.9 ps/mV) and 4 % of the delay for the stages. The nominal reach of
  151 ps covers it with 38 ps to spare.
- The bands share VBP and the same stages, so a seed moves adjacent bands together and the overlaps
  change little. The switched capacitors carry no mismatch in the kit.
- A seed that is 4 % slower dies about 5 mV lower, which adds to the dead margins above.
- The lock points sit at a delay of T, far from the 2–2.5 T_min where a band dies, so we expect no
  seed without a clock at its lock point.

## Cost and what follows

- Devices: 24 more transistors per stage, 264 in the line, and 8 more in the band-line inverters, so
  the forward path grows from 395 to 667 transistors and the loop from 848 to about 1 120.
- Capacitance: the switched loads grow from 2.25 to 4.09 fF per output (about 108 fF over the line
  against 72 fF today, fixed loads included).
- Run time (estimates): the line bench reads twice the bands on 1.7 times the devices, so its 4 662
  core-s in CI would become about 15 800 core-s as it is written. Reading each band on its own copy
  with the switches tied, as the study does, and the dead level on a 10 mV grid cost 650–970 core-s a
  condition here for eight bands. The loop bench grows by about a third, the line mismatch and duty
  benches by about 1.7 times.
- The logic's NBANDS goes from 4 to 8, so the band field in the configuration word and the BAND
  register widen from 2 to 3 bits and band_th from 3 to 7 lines.
- vcdl carries B0..B6 and seven inverters for the complements, every stage 7 switch groups.
- cp scales its pump current on B0..B2. The step in ps must hold h in every band, so cp needs a leg
  per band line or a new mapping of the eight bands onto its legs, set from the gain at each band's
  lock points.
- The model's band fits, the benches' BANDS constants (line, model, pump) and the pump bench's band
  table follow. The clamp levels (D_TOP, D_HI) in `benches/pumpmeas.py` and the vpre cell's taps move
  to the new window.
