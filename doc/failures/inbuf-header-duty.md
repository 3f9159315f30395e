# inbuf duty collapsed at slow_cold behind a narrow header

## What failed

The first sizing of inbuf had a 2 um NMOS at L 0.15, a PMOS widened from 5 um toward the
static trip point, and a small pfet_01v8_hvt header (3 to 6 um) with nothing on the virtual
supply. Driven by the 0 dBm carrier through 50 ohm and loaded by the predrv input, its output
duty at slow_cold was far from 50%:

| Header width | Duty at slow_cold | Duty at tt |
|---|---|---|
| 3 um | 37.0% | 46.4% |
| 4 um | 41.6% | 48.4% |
| 6 um | 45.5% | 50.1% |

The table is for a 2/14 um inverter. Widths from 10 to 18 um gave the same picture.

## Cause

Every pull-up edge draws its charge through the header. At slow_cold the hvt header has the
least overdrive of any device in the path, so the virtual supply dropped by up to 0.24 V during
each rising edge. The rising edge came late, the output's mean fell, and the self-bias loop moved
the gate bias down to follow it.

## Fix

The header is now as wide as the inverter's PMOS (12 um), and a 0.4 pF cap_mim_m3_1 on the
virtual supply delivers the edge charge, so the header carries only the mean current. With the
MIM in place the duty no longer depends on the header beyond 12 um, and the header's gate load
on ENB stays small. The worst output duty over the four corners is now 48.7% (slow_cold).

## Run that showed it

A transient of inbuf with the bench's source and load (80 ns, duty taken over the last 40
carrier cycles at VDD/2), swept over header and PMOS widths at each corner with the plain
corner headers. The scan decks were scratch files and are not kept in the repository.

## Later

The drive-symmetry retune (see predrv-tg-rise.md) made the inverter 36/8 um with a 72 um hvt
header, because its pull-up also charges predrv rail b through the transmission gate. The
0.4 pF MIM on the virtual supply is unchanged.
