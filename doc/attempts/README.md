# Attempts at the ring-amplifier sizing

Each file here records one size set of the ring amplifier that was simulated at all five corners, with its figures and what limited it. The figures come from a 7-period settle-like transient of mdac15 on the schematic (inputs +1, -1, +1, -0.26, +0.26, -0.24, 0 V differential after one warm-up period at +1 V), run with the kit's combined models at each corner. Residue error is the worst over the inputs of the error at the end of ck2 and 1 ns before it, ringing the largest peak-to-peak of the differential output in the last 2 ns of ck2, and current the mean supply current over the last period. The decks were written by an exploration script outside the repository (build/design_search, runs/SET_CORNER), which is not kept, so the sizes are copied into each record.

None of the four sets meets the residue error or ringing row at any corner. The analysis of why is in doc/load_bias.md.

| Set | Record | What it tried |
|---|---|---|
| c1 | first-cut.md | square-law first cut with L = 0.15 second-stage loads |
| a1 | trip-point-at-balance.md | first-stage trip point moved onto the second stage's balance point |
| b2 | tracking-second-stage.md | a second stage whose rest current stays in the window at every corner |
| a4cm1 | small-cmfb-sense.md | b2's second stage, a1's first stage and a 1 um CMFB sense capacitor |
