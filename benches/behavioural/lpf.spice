* ----------------------------------------------------------------------------
* lpf.spice  behavioural loop filter with preset switches
* ----------------------------------------------------------------------------
* Stands in for the passive rppd and cmim filter. Impedance modelled:
* Z = (r1 + 1/(s*c1)) || 1/(s*c2), r1 = 15 kohm, c1 = 30 pF, c2 = 0.6 pF;
* preset ties in and c1 to vmid through 100 ohm (Ron*C1 = 3 ns).
.subckt lpf in preset vmid vdd vss
+ r1=15k c1=30p c2=0.6p ron=100

* filter
R1      in    c1    {r1}
C1      c1    vss   {c1}
C2      in    vss   {c2}

* preset switches
S1      in    vmid  preset vss  switch
S2      c1    vmid  preset vss  switch
.model  switch sw(vt=0.6 vh=0.1 ron={ron} roff=1e13)    $ vdd/2 at tt
.ends lpf
