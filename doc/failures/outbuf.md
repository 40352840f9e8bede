# Output buffer design failures

## Cross-coupled pair latched the converter
Seen in benches/outbuf.sp at tt (schematic, first version): out never crossed vdd/2 and cp stayed between 0.82 and 1.2 V. The back-to-back pair at c was half the size of the inverters that drove it, and those inverters only swung 0.4 V, so the pair latched. We removed it until the chain had full swings, then put it back at a quarter of the driving stage.

## No edges at ss with one CML stage
Seen in benches/outbuf.sp at ss (schematic, one CML stage with 0.4 V a side into 1/2 um inverters): 16 measures failed and out stayed under 0.62 V. The pair gates sat at the load's own level, which left the tail at 0.14 V in triode, and an AC analysis showed each inverter with a gain near one at 4 GHz at ss. We moved the gate bias to half a load drop below vdd, added a second CML stage of 2 mA and grew the inverters to 3/6 and 4.5/9 um.

## Duty too sensitive to one driver's ratio
Seen in benches/outbuf.sp at ss (schematic, a 4/8 um pre-driver into a 12/24 um driver): raising the pre-driver's PMOS from 8 to 8.8 um moved the duty from 49.0% to 41.6%. The internal nodes were nearly sinusoidal at ss, so every threshold set the crossing. We sized the chain for a fanout near 1.5 and added the cross-coupled pair, which brought ss, tt and ff to within 0.3% of 50% at 4 GHz.

## Missing edges at ss, 4.5 GHz, 0.3 V
Seen in benches/outbuf.sp at ss with freq = 4.5 GHz and amp = 0.3 V (schematic, no gain stage): two edges were not found and out only fell to 0.51 V. The node c reached 0.24 to 1.0 V, too little to drive the drivers at that rate. We added the gain stage e with an equal dummy on cn, and set its ratio to 1.75:1 to bring tt back to 50.0%.

## AC-coupled second CML stage made ss worse
Seen in benches/outbuf.sp at ss with freq = 4.5 GHz and amp = 0.3 V (schematic, a trial with the second stage AC coupled and biased 0.1 V below vdd): the duty fell to 38.3% and the swing at qn did not grow. We did not trace the cause and went back to the DC-coupled second stage.

## Bench held its own temperature

Reported in "Review of the first loop" (item L7) from a run of benches/outbuf.sp at tt, ss and ff under signoff: the deck set .temp 27, so the ss and ff runs were made at 27 C and not at 125 C and -40 C, and signoff refused those two runs. The results at ss and ff in the earlier note were all taken at 27 C.

Cause: the line was left over from the deck's first runs with plain ngspice.

Fix: the deck sets no temperature and is now driven by the running DCO, not by a sine behind 100 ohm. `signoff sim -j 2 signoff/bomrell.toml divider restart outbuf --corner tt,ss,ff --out build/signoff-bias` then read 49.8%, 49.6% and 49.9% duty at 27, 125 and -40 C.
