# Crossings outside the specification's corners

Each block's shortest bench, once, at four crossings of the ranges that the
five corners of the specification do not hold (design review F6). The
configuration is benches/crossings.toml. It is kept out of signoff/,
where CI runs every configuration, and is run by hand from the project's
root:

    make crossings

The target draws and extracts vco_core and var_net when they are out of
date, then runs `signoff run benches/crossings.toml --out build/crossings`,
the tune sweep included, at all four crossings. It takes no CORNER, VDD or
TEMP.

The figures below come from commit fd167cd, 2026-12-24, when the
configuration was signoff/crossings.toml and had no tune bench yet
(command `signoff run signoff/crossings.toml --out runs/cross`): verdict
SIGNOFF PASS, 5 of 5 rows met, 274 s on 8 cores. vco_core and var_net were
taken from their extraction, the other blocks from their schematics. They
have not been run again from the new place.

| crossing | process | supply V | temp C | passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | -20 | high |
| ff_hot_lv | ff | 1.71 | 100 | low |
| ss_lowrc | ss | 1.71 | 100 | low |
| ff_highrc | ff | 1.89 | -20 | high |

| block | bench: figure | limit | ss_cold_hv | ff_hot_lv | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| vco_core | core: conductance, mS | at least 13.5 | 18.88 | 14.62 | 14.91 | 18.68 |
| vco_core, tail_mirror | core: tail Vsd, V | at least 0.2 | 0.516 | 0.587 | 0.437 | 0.631 |
| var_net | cv: least dC/dVctrl, fF/V | above 0 | 15.2 | 140.4 | 162.0 | 333.2 |
| tail_mirror, band_bank | startup: t90, ns (bands 00 and 11) | at most 100 | 7.02 | 6.52 | 7.33 | 6.59 |
| clk_buf | duty: duty cycle, % | 45 to 55 | 49.79 | 49.86 | 49.10 | 50.14 |

The tune sweep, the one bench here that is not short, was run only at
the two crossings whose passives go with their process (ss with high, ff
with low), where the coverage edges move the same way as at ss_hot and
ff_cold; command `signoff sim signoff/crossings.toml tune --corner NAME`
(now `signoff sim benches/crossings.toml tune --corner NAME`), same commit:

| figure | limit | ss_cold_hv | ff_hot_lv |
|---|---|---|---|
| f_low GHz | at most 2.20 | 2.026 | 2.168 |
| f_high GHz | at least 2.60 | 2.675 | 2.806 |
| overlap MHz | at least 0 | 28.4 | 46.9 |
| Kvco ratio | at most 2.2 | 1.316 | 1.896 |
| least amplitude V | at least 0.3 | 0.623 | 0.531 |
| bank switch max V | at most 1.95 | 1.912 | 1.726 |

No block stopped working and no row was missed, so no crossing became a
row. Not run at the crossings: pushing, pnoise and cin, and the tune sweep
at ss_lowrc and ff_highrc, which pair slow transistors with the passives
that raise the frequency or fast ones with those that lower it.
