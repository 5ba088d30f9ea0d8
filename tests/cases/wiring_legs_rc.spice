* three legs on padp and two on padn, rc, each pin at one end of its bus or stripe
.subckt sst_out ng_p0 pg_p0 ng_p1 pg_p1 ng_p2 pg_p2 ng_n0 pg_n0 ng_n1 pg_n1 padp padn vdd vss

* padp bus, taps 0.10, 0.45 and 0.60 ohm from the pin
Rw0 padp padp__b0 0.10
Rw1 padp__b0 padp__b1 0.35
Rw2 padp__b1 padp__b2 0.15
Rw3 padp__b0 padp__h0 2.0
Rw4 padp__b1 padp__h1 2.5
Rw5 padp__b2 padp__h2 2.2

* padp legs: rppd, drain side
X0 padp__h0 d_p0__h vss__t0 rppd w=2.8u l=4.26u postsim=1
X1 padp__h1 d_p1__h vss__t1 rppd w=2.8u l=4.26u postsim=1
X2 d_p2__h padp__h2 vss__t2 rppd w=2.8u l=4.26u postsim=1
Rw6 d_p0__h d_p0__j 1.0
Rw7 d_p1__h d_p1__j 1.2
Rw8 d_p2__h d_p2__j 1.1
Rw9 d_p0__j d_p0__na 1.0
Rw10 d_p0__j d_p0__nb 2.0
Rw11 d_p1__j d_p1__n 0.8
Rw12 d_p2__j d_p2__n 0.9
Rw13 d_p0__j d_p0__p 1.5
Rw14 d_p1__j d_p1__p 1.4
Rw15 d_p2__j d_p2__p 1.6

* padp legs: transistors, p0's nmos in two fingers of 1 and 3 um
X3 d_p0__na ng_p0 vss__p0a vss sg13_lv_nmos w=1u l=0.13u
X4 vss__p0b ng_p0 d_p0__nb vss sg13_lv_nmos w=3u l=0.13u
X5 d_p1__n ng_p1 vss__p1 vss sg13_lv_nmos w=4u l=0.13u
X6 d_p2__n ng_p2 vss__p2 vss sg13_lv_nmos w=4u l=0.13u
X7 d_p0__p pg_p0 vdd__p0 vdd sg13_lv_pmos w=8u l=0.13u
X8 vdd__p1 pg_p1 d_p1__p vdd sg13_lv_pmos w=8u l=0.13u
X9 d_p2__p pg_p2 vdd__p2 vdd sg13_lv_pmos w=8u l=0.13u

* padp supply stripes
Rw16 vss vss__v0 0.12
Rw17 vss__v0 vss__v1 0.18
Rw18 vss__v1 vss__v2 0.24
Rw19 vss__v0 vss__p0a 1.0
Rw20 vss__v0 vss__p0b 2.0
Rw21 vss__v1 vss__p1 0.7
Rw22 vss__v2 vss__p2 0.6
Rw23 vdd vdd__u0 0.08
Rw24 vdd__u0 vdd__u1 0.10
Rw25 vdd__u1 vdd__u2 0.14
Rw26 vdd__u0 vdd__p0 0.9
Rw27 vdd__u1 vdd__p1 0.8
Rw28 vdd__u2 vdd__p2 1.0

* padn bus and legs
Rw29 padn padn__c0 0.30
Rw30 padn__c0 padn__c1 0.25
Rw31 padn__c0 padn__h0 2.4
Rw32 padn__c1 padn__h1 2.1
X10 padn__h0 d_n0__h vss__t3 rppd w=2.8u l=4.26u postsim=1
X11 padn__h1 d_n1__h vss__t4 rppd w=2.8u l=4.26u postsim=1
Rw33 d_n0__h d_n0__j 1.0
Rw34 d_n1__h d_n1__j 1.0
Rw35 d_n0__j d_n0__n 0.9
Rw36 d_n1__j d_n1__n 1.0
Rw37 d_n0__j d_n0__p 1.5
Rw38 d_n1__j d_n1__p 1.3
X12 d_n0__n ng_n0 vss__n0 vss sg13_lv_nmos w=4u l=0.13u
X13 d_n1__n ng_n1 vss__n1 vss sg13_lv_nmos w=4u l=0.13u
X14 d_n0__p pg_n0 vdd__n0 vdd sg13_lv_pmos w=8u l=0.13u
X15 d_n1__p pg_n1 vdd__n1 vdd sg13_lv_pmos w=8u l=0.13u

* padn supply stripes
Rw39 vss vss__w0 0.05
Rw40 vss__w0 vss__w1 0.07
Rw41 vss__w0 vss__n0 0.6
Rw42 vss__w1 vss__n1 0.65
Rw43 vdd vdd__x0 0.40
Rw44 vdd__x0 vdd__x1 0.10
Rw45 vdd__x0 vdd__n0 0.5
Rw46 vdd__x1 vdd__n1 0.5

* wiring capacitance
Cw0 padp__b2 vss__v2 1.5e-15
Cw1 padn__c1 vss__w1 1.2e-15
.ends sst_out
