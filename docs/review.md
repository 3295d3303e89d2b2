# pesspll design review

The plan was reviewed twice before design work, by reading. Each finding below names the failing
case, its severity, the fix taken in the design and the test or run that must show it fixed. The
status column says what exists today; "not built yet" means that neither the part nor its test
exists, and the item stands in signoff/pending.

## 1. First review

The table lists the findings of the first review against the plan.

| id  | failing case | severity | fix | test or run | status |
|-----|--------------|----------|-----|-------------|--------|
| R1  | Loop sized on the crossover: the −3 dB point lands near 6 MHz with 1.5 dB peaking | major | R1 15 kΩ, C1 30 pF, C2 0.6 pF, sized on the closed-loop magnitude | model.bw_mhz and model.peaking_db at every corner; a unit test of the measurement | not built yet (the behavioural loop's step response matches a 4.06 MHz, 0.74 dB linear model, benches/behavioural) |
| R2  | Loop gain spread about 4× over corners | major | pump gated by the reference's hold phase; Gm set by an rppd degeneration (Gm·R1 tracks); lvl an rppd ratio of vdd | the model bench prints K_d, Kvco and loop gain per corner | circuits in (pump, bias); the print is not built yet |
| R3  | div2 loads I alone: 2.5 to 4 ps of systematic skew | major | qbuf copies on I and Q, a second div2 as the matched dummy on Q | quad bench: zero-mismatch skew beside the 20-sample worst | circuits in; the quad bench is not built yet (the design-time deck benches/chain.sp reads 0.005 ps or less without mismatch) |
| R4  | Tank kick of the hold capacitors missed by a sampler-only spur bench | major | hold caps 12 fF (C_tank/50), dummy pair, both pairs equalised before reconnecting | spur bench with the transistor VCO, mismatch samples; unit test of the spur measurement | circuits in (sampler); the spur bench is not built yet |
| R5  | Closed transistor loop may not fit CI | major | start near lock, print the cost; two runs where over 30 minutes | loop.wall_s and loop.closed_run_s; rows lock_count and lock_sign | the whole transistor deck fits: about 15 minutes a corner, lock_count and lock_sign met at every corner |
| R6  | Preset on vctrl alone leaves C1 charging through R1 | major | vmid buffer in bias; preset switches on vctrl and on C1's node | model.relock_* at every corner | circuits in (bias, lpf); the model is not built yet |
| R7  | Lock and loss-of-lock chatter with the sampling phase | major | lock on net rotation within a quadrant, count error ≤ 1 and settled | logic bench cases | not built yet |
| R8  | Band search residual beyond the varactor's reach | major | end on the nearer code by the signed fine error; reach rule | logic bench case; osc bench prints reach and drift | not built yet |
| R9  | A lost reference goes unseen | major | refbuf offset and hysteresis; watchdog against cnt; pready always 1 | row reference_loss; logic bench cases | reference_loss met at every corner (refloss bench: 0 edges); the logic is not built yet |
| R10 | Class-C tank above the kit's 1.6 V | critical | about 0.3 V a side; tail code counted up from the start-up code | row oscillator_stress | not built yet (the osc bench) |
| R11 | Standby cuts an output pulse | major | obuf park latch clocked by divq steers the tail | row glitch_free; a model assertion | obuf circuit in; the glitch bench is not built yet |

## 2. Second review

The second review added three cases. Each held for the plan.

| id | failing case | severity | fix | test or run | status |
|----|--------------|----------|-----|-------------|--------|
| S1 | A tail code calibrated cold on a constant-gm current rises with temperature by about 1.6×: the drains pass 1.6 V and the bandwidth leaves 3 to 6 MHz | critical | the tail DAC is fed from vdd/4 across rppd (bias output ib_vco), flat in temperature | osc bench: stress, start-up and bandwidth at each temperature end with the tail code calibrated at the other | circuit in (bias, vco); the bench is not built yet |
| S2 | A reference dropout or standby request during the first search relocks on codes never found | major | a valid bit for each mode, set when its calibration and search end; with the bit clear, standby exit, reference return and mode change run the start-up sequence | logic bench: dropout during the first search, standby during the first search | not built yet |
| S3 | The band search ends on one of the last two codes tried, which often do not bracket the target (up to 18 MHz off) | major | keep the signed fine errors of the closest code found low and the closest found high, and end on the smaller | logic bench: targets just below code 32 and just above a multiple of four | not built yet |
