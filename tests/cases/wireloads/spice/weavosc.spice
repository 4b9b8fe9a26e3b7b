* weavosc: a made-up top of two leaf instances for the wire-load test
.subckt weavosc VDD VSS A B
* first stage
XL1 VDD VSS A N1 lf
* second stage
XL2 VDD VSS N1 B lf
.ends weavosc
