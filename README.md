# kaus2d — single-ended to differential sample-and-hold, IHP SG13G2

kaus2d is the front end of the 10-bit differential housekeeping ADC of a power-management chip: it
samples a single-ended, divided-down rail at 1 MS/s and holds it as a differential voltage for the
converter. It uses bottom-plate sampling with C_I = C_F = 1 pF; in hold the two input capacitors are
shorted together, so the OTA's input common mode stays at VCM while the single-ended sample appears
differentially at the output (gain 1: VIN = VCM +/- 0.8 V gives +/- 0.8 V differential). Supply AVDD
3.0-3.6 V (sg13_hv MOS), DVDD 1.08-1.32 V (the wake-up sequencer on sg13g2_stdcell), -40 to 125 C.

```
            1k          S1p(ph1)  xp  C_Ip 1p  gp       C_Fp 1p
 VIN  o--/\/\--+------------o/o----+---||---+--+-----||-----+---- OUTP --|| 2p
                                   |        |  |  +-----+   |
                              S4(ph2)   S2(ph1e)  +-|-   +|--+
                                   |      to VCM    | OTA |       S3(ph1): OUTP-OUTN short
 VCM  o--/\/\------ S1n(ph1) -o/o--+---||---+--+-|+   -|--+       CMFB (SC) on OUTP/OUTN -> CMC
      100 ohm                     xn  C_In 1p  gn  +-----+   |
                                                +-----||-----+---- OUTN --|| 2p
 CLK, EN -> kaus2d_seq (DVDD) -> level shifters -> 3-phase clock generator; bias (beta multiplier)
```

Blocks: folded-cascode OTA (`xschem/kaus2d_ota.sch`), switched-capacitor CMFB (`kaus2d_cmfb`),
beta-multiplier bias with start-up and power-down (`kaus2d_bias`), transmission gates (`kaus2d_tg`)
in the switch network (`spice/kaus2d_swnet.spice`), DVDD-to-AVDD level shifter (`kaus2d_lsup`),
three-phase non-overlapping clock generator (`kaus2d_clkgen`); above them `spice/kaus2d_core.spice`
and `spice/kaus2d.spice`; the sequencer `rtl/kaus2d_seq.sv`. The plan, budgets and the reasons for the
sizes are in `docs/` and beside each device.

## Results

<!-- results: begin (docs/results.py) -->
<!-- results: end -->

## Use

Two commands, each doing its own set-up on a fresh machine of this kind (the EDA tools and the IHP kit
are part of the machine's image; Python packages come from PyPI):

    bash .ci/run demo     # the whole S/H at the typical corner: prints each held output and its error
    bash .ci/run          # the tests: build, pytest, then the sign-off (what CI runs: `make test`)

`make` (netlists and the mapped sequencer), `make test` and `make sim BENCH=func CORNER=tt` are the pieces.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`): CI runs
`signoff run` whole on each configuration in `signoff/`. Its last line is the verdict, and only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of what is not met or not built yet, with its reason.
