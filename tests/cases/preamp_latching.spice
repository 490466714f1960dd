* stand-in preamp whose operating point has a clamped and a latched solution
*
* The OTA is behavioural with a gain of 100, and the servo's current folds
* back to nothing once fb is 0.4 V above vcm, as it would from servo devices
* that lose their headroom. The 100G leak from in to vss then holds in low
* and out high. Clamped, the servo carries the 5.4 pA leak with fb 27 mV above
* vcm, so in sits 0.27 mV below vcm.
.subckt preamp vdd vss in vcm ibias out fb gp=0.2n imax=3n gain=100 knee=0.4

* OTA, its output through 10k
bota drive vss v=v(vdd,vss)/2*(1 + tanh(gain*v(vcm,in)/(v(vdd,vss)/2)))
rdrive drive out 10k

* load the bias input
* Left floating, ibias made ngspice-45 crash on the bench's .nodeset.
rbias ibias vss 10k

* leak of in and the folding servo
rleak in vss 100G
bservo 0 in i=imax*tanh(gp*v(fb,vcm)/imax)*(1 - tanh((v(fb,vcm) - knee)/0.02))/2
.ends preamp
