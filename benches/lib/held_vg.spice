* =============================================================================
* held_vg.spice  DC hold of the virtual grounds in small-signal decks
* =============================================================================
* Included at the top level of a small-signal deck.
* The virtual grounds have no DC path but the pseudo-resistors of tera-ohms,
* so an operating point leaves them where gmin puts them (0.048 V against the
* transient's 0.144 V at ss_cold), and the whole OTA is then biased at a false
* point. Each virtual ground is tied to vcmi through 1e12 H, which fixes its DC
* level where the reset switch leaves it and is open at every analysis
* frequency (63 TOhm at 10 Hz, above the pseudo-resistors).

lhold_p vgp vcmi 1e12
lhold_n vgn vcmi 1e12
