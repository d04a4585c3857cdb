.subckt transmitter emfp emfn outp outn
rsourcep emfp padp 50
rsourcen emfn padn 50
cpadp padp 0 200f
cpadn padn 0 200f

* Board coupling
* Run the transient without uic. The caps then start charged to the operating point, where
* empty caps would shift the pads for tens of microseconds.
ccouplep padp outp 100n
ccouplen padn outn 100n
.ends
