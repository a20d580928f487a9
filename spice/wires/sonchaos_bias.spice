cw_iref iref VSS 10f
cw_ncas ncas VSS 15f
cw_pcas pcas VSS 15f
cw_sum sum VSS 8f
cw_ntd ntd VSS 8f
cw_pu pu VSS 10f
