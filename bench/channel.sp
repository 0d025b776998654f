* ---------------------------------------------------------------------------
* channel.sp  50 ohm flex and package model, 6 dB at 5 GHz
* ---------------------------------------------------------------------------
* Sixty-four lumped RLGC sections of 2.5 ps (160 ps in all) keep the ladder
* cut-off near 127 GHz. Values are fixed and take no rfac or cfac because this
* is a bench part. LTRA, TXL and CPL are not used since they stall or give no
* valid ac in ngspice.

* ---- one 2.5 ps section ----------------------------------------------------
.subckt channel_section A B
* series path
Lext   A    s1    125p          $ 2.5 ps at 50 ohm
Rdc    s1   s2    15.6m         $ 1 ohm dc over the line
* skin effect, R rises as sqrt(f) from 0.1 to 40 GHz
Rsk1   s2   s3    168m          $ corner 60 MHz
Lsk1   s2   s3    446p
Rsk2   s3   s4    110m          $ corner 250 MHz
Lsk2   s3   s4    70.0p
Rsk3   s4   s5    313m          $ corner 1 GHz
Lsk3   s4   s5    49.8p
Rsk4   s5   s6    561m          $ corner 4 GHz
Lsk4   s5   s6    22.3p
Rsk5   s6   s7    1.17          $ corner 16 GHz
Lsk5   s6   s7    11.6p
Rsk6   s7   B     2.77          $ corner 64 GHz
Lsk6   s7   B     6.89p
* shunt path
Cext   B    0     50.0f         $ 2.5 ps at 50 ohm
* dielectric loss, G rises as f with tan delta 0.02
Rdi1   B    d1    226k          $ corner 500 MHz
Cdi1   d1   0     1.41f
Rdi2   B    d2    107k          $ corner 2 GHz
Cdi2   d2   0     0.744f
Rdi3   B    d3    20.9k         $ corner 8 GHz
Cdi3   d3   0     0.952f
Rdi4   B    d4    6.25k         $ corner 32 GHz
Cdi4   d4   0     0.796f
Rdi5   B    d5    941           $ corner 128 GHz
Cdi5   d5   0     1.32f
.ends channel_section

* ---- eight sections ----------------------------------------------------------
.subckt channel_octet A B
X1     A    n1    channel_section
X2     n1   n2    channel_section
X3     n2   n3    channel_section
X4     n3   n4    channel_section
X5     n4   n5    channel_section
X6     n5   n6    channel_section
X7     n6   n7    channel_section
X8     n7   B     channel_section
.ends channel_octet

* ---- channel -----------------------------------------------------------------
.subckt channel IN OUT
X1     IN   m1    channel_octet
X2     m1   m2    channel_octet
X3     m2   m3    channel_octet
X4     m3   m4    channel_octet
X5     m4   m5    channel_octet
X6     m5   m6    channel_octet
X7     m6   m7    channel_octet
X8     m7   OUT   channel_octet
Cpad   OUT  0     150f          $ pad and ESD load at the receiver
.ends channel
