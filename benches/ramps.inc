* ==============================================================================
* ramps.inc    Norton source with slow ramps through zero
* ==============================================================================

* 100k || 0.2p to 0.9 V
* Ramps of 20 nA/us between -2 uA and +2 uA, up and then down
vsrc   vref 0    0.9
vsense vref nsrc 0
rsrc   x    vref 100k
csrc   x    vref 0.2p
isig nsrc x pwl(0 -2u 5u -2u 205u 2u 210u 2u 410u -2u)
