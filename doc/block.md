# Clock-control block

The block divides clk_a by 1, 2, 4 or 8 and switches glitch-free between that clock and clk_b, which is unrelated to it. It is not built yet. This note holds the rules that its RTL and its pulse bench must follow, including the three cases of the second review of the plan, which the switch study in block/study showed on the planned logic.

| Port | Direction | Description |
|---|---|---|
| clk_a | input | Source clock A, which the counter divides |
| clk_b | input | Source clock B, unrelated to A |
| rst_n | input | Asynchronous reset, active low |
| div[1:0] | input | Divide ratio of A: 1, 2, 4 or 8; changed only while rst_n is low |
| sel | input | 0 selects divided A, 1 selects B; asynchronous to both clocks |
| clk_out | output | Selected clock |

## Switch

Each side passes its request through two flops on the falling edge of its own clock and gates its clock with the second stage, its enable. The gated clocks are combined NAND-NAND. The switch must also keep these rules.

- sel is synchronised into the clk_a domain and held. The held select moves towards B only while A's enable is high, and back towards A only once B's enable, synchronised onto clk_a, is high. Synchronising sel without the hold still lets both first stages capture at once (a 1.3 ns pulse with overlap in the study).
- Each request is the held select pointing at its side, the other side's delayed first stage low, the other side's enable low and the run flag high, a four-input term. ux_dly4_1 delays the first stage's feedback, so that the other side's enable blocks a request before its first stage releases it.
- rst_n only removes the requests. Each enable then drops on its own falling edge, and the counter clear and the div load come once all four stages have been seen low on two clk_a edges. Both clocks must run while rst_n is low.
- The counter must reach a known state in RTL simulation without waiting for that clear.

## Pulse bench

Besides the plan's 16 phase offsets, four flip-backs and one reset in mid-switch, the bench must sweep sel across the clk_a edge that captures A's first request against clk_b falls just after it, sweep clk_a's falling edge across the handover clk_b edge of a flip-back, and assert rst_n while each selected clock is high. In the study only these sweeps found the first two cases every time, and only a reset during a high phase showed the third.

## Study figures

`sh block/study/run.sh` runs both behavioural models at ratio 1 (gate 0.2 ns, clock-to-Q 0.4 ns, delay cell 1.0 ns). Its results are in block/study/README.md. On the planned logic the shortest clk_out pulse was 1.05 ns (case 1), 2.1 ns (case 2) and 1.4 ns (case 3) against the 4.5 ns that a ratio of 0.9 needs. The corrected model kept every pulse at 5 ns in all ten entries.
