* couplings of the axis that design review R9 rejects: OP to IFP mirrored onto ON to IFN
cop_ifp OP IFP 4f
con_ifn ON IFN 4f
