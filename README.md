# osastim

osastim is an 8-bit biphasic current stimulator channel for implantable neural stimulators on IHP SG13G2. It sinks a cathodic and sources an anodic current of up to 60 uA, 235 nA a step, into an electrode of 10 kOhm returned to VDD/2. It is powered down between pulses, wakes within a few microseconds, and a production tester reads its whole transfer curve through one analog test pin.

Results are being filled in from the sign-off run.
