* ==============================================================================
* steps.inc    Norton source with steps of 5 uA
* ==============================================================================

* 100k || 0.2p to 0.9 V, 1 ns edges
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p
isig nsrc x pwl(0 -5u 1.9995u -5u 2.0005u 5u 2.9995u 5u 3.0005u -5u
+ 3.9995u -5u 4.0005u 5u 4.9995u 5u 5.0005u -5u)
