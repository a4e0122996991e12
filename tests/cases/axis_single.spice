* one coupling with no twin, the size of OP's unbalanced coupling in the first cut
cop_ifp OP IFP 3.76f
