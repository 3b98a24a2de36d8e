The loop's bandwidth follows the VCO gain at the lock point, and the band search can leave the lock
point well away from the 0.85 V preset. The counter reads a band window as n or n + 1 edges, so the
kept band's frequency at the preset can lie up to half a band step plus one count (18.75 MHz) from
4.8 GHz on either side, about 68 MHz at ss_125C_1v71. For fc to stay within 2.25 to 3.75 MHz with the
present pump and filter, the gain at every such lock point must stay within 165 to 275 MHz/V at
tt_27C_1v80, 180 to 300 at ss_125C_1v71 and 163 to 271 at ff_n40C_1v89 (fc over Kvco in the model
bench). The release's gain peaks near the preset and falls to about half at both ends of that range.
At ss the logic can keep band 3, which meets 4.8 GHz near the top of the window, and the model bench's
row bandwidth_kept_low reads 1.24 MHz there.

## How the gain was measured

Scratch sweeps, not committed, ran `benches/decks/vco_band.sp` as the vco bench does, from the bench's
start state, in the band nearest 4.8 GHz at 0.85 V and in both its neighbours, at vctrl from 0.40 to
1.30 V in steps of 0.05 V, through `signoff sim` on a scratch configuration that includes
`signoff/howvane.toml` (schematic). The gain is the central difference of the frequencies. The lock
range of a band was taken as the span where its frequency lies within half the step to the
neighbouring band plus 40 MHz of its 0.85 V frequency. With one count (19 MHz) in place of 40 MHz the
release still spans 103 to 223 MHz/V at ss and 146 to 284 at ff.

Lowest and highest gain (MHz/V) over that lock range, in the three bands nearest 4.8 GHz:

| corner | release | attempt 1 | attempt 2 | attempt 3 | range |
|---|---|---|---|---|---|
| tt_27C_1v80 | 123 to 256 | 120 to 296 | 116 to 257 | 120 to 246 | 165 to 275 |
| ss_125C_1v71 | 102 to 223 | 118 to 272 | 117 to 245 | 104 to 218 | 180 to 300 |
| ff_n40C_1v89 | 119 to 284 | 172 to 342 | 121 to 276 | stopped | 163 to 271 |
| ss, -40 C | 125 to 224 | 88 to 266 | 116 to 241 | not run | 180 to 300 |
| ff, 125 C, 1.71 V | 138 to 309 | 200 to 384 | 138 to 302 | not run | 163 to 271 |

## Why the ranges are out of reach

- A slice's capacitance follows the kit's law averaged over its gate swing. A slice that sees the
  whole tank swing (0.6 to 0.75 V peak a side) spreads its gain over about 1.2 V of vctrl, centred on
  its tap less the varactor's threshold (0.29 V at tt). Behind a small coupling capacitor it sees less
  swing and gives a narrower, higher bump.
- The kit moves the varactor's threshold by 0.112 V either way at ss and ff and scales a finger's
  capacitance step to 0.84 of tt at ss and 1.18 at ff, while the clamp's taps hardly move. The ff
  curve is roughly the ss curve moved 0.18 V up and scaled by 1.3.
- ss needs gain up to 1.30 V and ff down to about 0.45 V. In ss terms that is a flat gain from about
  0.3 to 1.3 V, which needs taps up to about 1.7 V. The ladder's PMOS feed holds the top tap near
  1.45 V at 1.71 V.
- The tank's swing rises with vctrl as the slices leave accumulation, and the pairs' capacitance
  rises with the swing, which takes about 20 % off the gain at the top of the window.
- A large-signal model of the slices fitted to the release's sweeps (within about 1.5 MHz) found no
  layout of four to six slices within the ranges. The best fell 12 to 15 % short at ss and went over
  at ff. Taps that follow the varactor's threshold still fell 9 % short in that model.
- The band choice cannot mend it either. At ss the release's gain is 180 MHz/V or more only from
  about 0.58 to 0.96 V, about 70 MHz of tuning, while the lock point can spread over a band step and
  two counts (about 135 MHz).

A loop whose gain follows the VCO's, such as a pump current trimmed from counts taken at two control
voltages during the band search, would meet the rows. That is a calibration step the design does not
have. The release's slices stand, and bandwidth_kept_low stays in signoff/pending with the three
attempts below (vco-gain-top/attempt-1.md to attempt-3.md).
