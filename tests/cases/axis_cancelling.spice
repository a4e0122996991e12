* couplings of the chosen axis: OP to IFP mirrored onto ON to IFP
cop_ifp OP IFP 4f
con_ifp ON IFP 4f
