* weavosc_ref: the reference with its positive loop closed
* not a listed cell: decks .include it; BRK_D and BRK_L of the drawn core are one node (VGN)
.subckt weavosc_ref VDD VSS IREF IREFC PD PDB
XCORE VDD VSS IREF IREFC VGN VGN PD PDB weavosc_ref_core
.ends weavosc_ref
