* ============================================================================
* if_nodesets.inc  starting values of the inversion test deck
* ============================================================================
.nodeset v(out)=0.6
