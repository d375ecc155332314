inversion test deck
* ============================================================================
* if_deck.sp  one if_pair at its operating point
* ============================================================================
.include if_nodesets.inc

.subckt wrapped a b c d e
xinner a b c d e 0 if_pair
.ends wrapped

vdd      vdd  0  1.2
vb       vb   0  0.5
xdut     inp  inn  out vb vdd 0 if_pair
xpair2   inp  inn  out2 vb vdd wrapped

.control
op
.endc
.end
