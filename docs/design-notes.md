# GEMSA design notes

Each design failure met while building the circuit, with its cause and its fix. Figures name the run (deck and
corner) that made them; all come from the schematic unless said otherwise. Scratch decks are block-level checks run
once by hand and not kept in the project; the project's own benches are in benches/.

## String, tap selector and array

1. **String unit too small for its matching budget.** The plan's 5 x 20 um rppd unit gives sigma(R)/R = 0.159 %
   against the 0.15 % budget: the plan counted only the sheet-resistance term of the kit's mismatch model, which also
   varies width and length. Fix: 6 x 23 um, 1006 ohm at tt, sigma 0.133 % (computed from the kit's model; a
   five-seed scratch run drew unit sigmas of 0.106 to 0.134 %).
2. **Switch resistance from a lone device.** A first estimate from a standalone 1 um switch (2.46 kohm at 2 um)
   differed from the 2 um switch in the block (2.09 kohm at 0.35 V, slow_cold): narrow-width effects. The block's
   comments carry the in-block figures.
3. **Transmission gates that only leak.** Below 0.35 V the PMOS halves of the planned transmission gates conduct at most
   0.14 % of the NMOS's conductance (1 Gohm on at slow_cold), while off each passes about 21 pA from its DVDD well and
   gate into the string and bus at fast_hot (scratch run: tap error 9.3 uV with them, 3.4 uV without). Fix: NMOS-only
   tap switches of 2/0.13 um (0.53 to 2.09 kohm at slow_cold over 0.10 to 0.35 V, budget 5 kohm); the plan's
   "64 transmission gates" are 64 NMOS switches, each with its own pair of input inverters.
