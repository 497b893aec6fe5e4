# carmine-column datasheet

## Ports

| Port | Direction | Use |
|---|---|---|
| rst, samp | input | phases |

## Timing

A line is 20 us, 400 clocks of 50 ns.

| Phase | High on ticks | Time (us) | Action |
|---|---|---|---|
| rst | 0 to 19 | 0.0 to 1.0 | pixel reset to vrst |

The phases of each pair below must never be high together.

| First phase | Second phase | Hazard of an overlap |
|---|---|---|
| rst | samp | the reset sample misses the reset switch's kick |
| pre | rd_b | pre shorts Cb to vrst |
| ph1e | ph2 | the input shorts discharge Cf |

### Power-up

The sequencer must be held in reset.

## Gain settings

| First phase | Second phase | Hazard of an overlap |
|---|---|---|
| rd_r | rd_s | a table outside the timing section |
