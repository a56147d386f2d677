# gruen-tile

gruen-tile is a per-tile clock generator for a many-tile accelerator. It is an all-digital PLL on the
ASAP7 FinFET kit, at 0.7 V ±5% and 0 to 100 °C, that multiplies a 250 MHz reference by 16 to 24 to give
4.0 to 6.0 GHz. The phase detector is a two-step TDC: an eight-stage coarse line measures the reference
against the divided clock, and its residue is stretched eight times by a switched ring-oscillator time
amplifier before an eight-stage fine line resolves it. Everything after the TDC is logic at the
reference rate. The oscillator is a three-stage inverter ring with a 7-bit band bank and a 63-unit
thermometer fine bank.

This is a pre-layout design. The analog blocks are hand-written SPICE subcircuits simulated in ngspice
with the kit's BSIM-CMG models, the loop logic is synthesisable SystemVerilog, and the benches and the
loop analysis are Python.

## Block diagram

```
ref_in --> refrx --ref_clk--+--> coarse_line --res_a,res_b--> time_amp --amp_a,amp_b--> fine_line
                            |      ^ fb_clk    | therm_c[7:0]     ^ ta_en                 | therm_f[7:0]
                            |      |           v                  |                        v
                            +------|------> pll_ctrl (ref_clk and fb_clk domains) <---------+
                                   |          | band[6:0], fine[62:0]      | div_m[2:0]
                                   |          v                            v
                                   |         dco --ck--+--> outbuf --> clk_out (50 fF)
                                   +------------------ +--> divider --> fb_clk
```

| Block | File | Devices |
|---|---|---|
| Reference receiver | spice/refrx.sp | |
| Coarse line with arbiters and residue select | spice/coarse_line.sp | |
| Switched ring-oscillator time amplifier | spice/time_amp.sp | |
| Fine line | spice/fine_line.sp | |
| DCO | spice/dco.sp | 100 |
| Divider, TSPC ÷2 and three 2/3 cells | spice/divider.sp | 113 |
| Output buffer | spice/outbuf.sp | 8 |
| Top level (blocks and logic) | spice/pll_core.sp | |
| Loop logic | rtl/*.sv | |

The loop filter is a proportional-integral filter with its integrator in DCO-code units. The TDC word is
decoded and filtered on the falling edge of ref_clk and reaches the DCO on the next rising edge of
fb_clk, so the loop delay is d = 1 reference cycle. The acquisition gear (α = 1/4, β = 1/64) holds for
24 cycles after handover, then the tracking gear (α = 1/8, β = 1/256) gives a 7.8 MHz bandwidth with
1.4 dB of peaking in the z-domain analysis.

## Results

RESULTS_TABLE

## Commands

The main job, the loop bench at the typical corner:

    make loop

The tests:

    make test

Both set up their own Python environment (`make setup`, pinned in requirements.txt) on a fresh machine.
The whole sign-off is `make signoff`, and `.ci/run` runs the tests and then the whole sign-off.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus link for d_cosim (ivlng),
Icarus Verilog 13, Python 3.11, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command.
`signoff run signoff/pll.toml` judges every row of the specification at the typical, slow and fast
corners. Only a run whose last line is SIGNOFF PASS is signed off. Rows not met or not built yet are
listed with their reasons in `signoff/pending`, and while any stands the verdict is SIGNOFF OPEN.
