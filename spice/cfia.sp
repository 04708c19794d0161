* Chopped current-feedback instrumentation amplifier

.subckt cfia inp inn phi phib pd ib_in ib_fb ib_fc ib_cm outp outn vdd vss

* Input modulator and input buffer
xmodin inp inn bip bin phi phib vdd vss chopper
xbufin bip bin r1a r1b r1a r1b xp xn ib_in vdd vss buffer_in

* Feedback modulator and feedback buffer
* The feedback buffer drains cross over, so its current cancels the input current at each x.
xmodfb outp outn fbp fbn phi phib vdd vss chopper
xbuffb fbp fbn r2a r2b r2a r2b xn xp ib_fb vdd vss buffer_fb

* Gain resistors
xres r1a r1b r2a r2c r2b vss rarray

* Demodulator, crossed so that the gain is positive
xdemod xp xn sn sp phi phib vdd vss chopper

* Sink chopper and output stage
xsink mp mn np nn phi phib vdd vss chopper
xout xp xn sp sn mp mn np nn outp outn vcmfb ib_fc vdd vss fcascode

* Output common mode
xcm r2c vcmfb pd ib_cm vdd vss cmfb

.ends cfia
