* stand-in preamp for bench tests, the real OTA and C_F with an ideal servo
*
* The servo is behavioural and noiseless. Its output shot noise, 2q times
* twice the 60 pA quiescent current, comes from a shorted resistor of
* kT/(q 60 pA) whose tc1 keeps 4kT/R the same at every temperature.
* The extra parameters let tests move the servo, skew it, or shift the
* clamped level off vcm.
.subckt preamp vdd vss in vcm ibias out fb gp=0.2n fi=50 imax=3n skew=0 shift=0

* OTA and feedback capacitor
vshift clamp vcm {shift}
xota vdd vss clamp in out ibias preamp_ota
xfeedback fb in cap_cmim w=10u l=10u

* hold in near vcm at DC so that the operating point is unique
rhold in vcm 1T noisy=0

* integral path
* Its DC gain is held to 100 because Newton fails to find the operating
* point through a higher one.
gintegral 0 integral fb vcm 1
cintegral integral 0 {1/(6.283185*fi)}
rintegral integral 0 100

* servo current into in, clamped to imax each way
bservo 0 in i=imax*tanh(gp*(v(fb,vcm) + skew*abs(v(fb,vcm)) + v(integral))/imax)

* shot noise of the servo output
rshot shot 0 {1.380649e-23*300.15/(1.602177e-19*60e-12)} tc1=3.3317e-3
vshot shot 0 0
fshot 0 in vshot 1
.ends preamp
