* ----------------------------------------------------------------------------
* edges.spice   bench clock and enable with sampled 1 ns edges
* ----------------------------------------------------------------------------
* Each 1 ns edge is a PWL ramp with a point every 0.1 ns, so the simulator
* takes short steps across it and no single Newton solve has to switch a
* whole edge. Both sources drive their pin through 1 kohm.

* ============================================================================
* Clock
* ============================================================================
* Rises at delay, falls half a period later, and repeats.

.subckt bench_clock clk vss params: level=1.2 period=500n delay=0
vsource source vss pwl(
+ 0 0 0.1n {0.1*level} 0.2n {0.2*level} 0.3n {0.3*level} 0.4n {0.4*level}
+ 0.5n {0.5*level} 0.6n {0.6*level} 0.7n {0.7*level} 0.8n {0.8*level}
+ 0.9n {0.9*level} 1n {level}
+ {period/2} {level} {period/2+0.1n} {0.9*level} {period/2+0.2n} {0.8*level}
+ {period/2+0.3n} {0.7*level} {period/2+0.4n} {0.6*level} {period/2+0.5n} {0.5*level}
+ {period/2+0.6n} {0.4*level} {period/2+0.7n} {0.3*level} {period/2+0.8n} {0.2*level}
+ {period/2+0.9n} {0.1*level} {period/2+1n} 0
+ {period} 0) r=0 td={delay}
rsource source clk 1k
.ends bench_clock

* ============================================================================
* Enable
* ============================================================================
* Rises at rise. A second pulse drops it at drop for low and raises it again;
* the default drop lies after the end of every run.

.subckt bench_enable en vss params: level=1.2 rise=2.375u drop=1 low=0.5u
vsource source vss pwl(
+ 0 0
+ {rise} 0 {rise+0.1n} {0.1*level} {rise+0.2n} {0.2*level} {rise+0.3n} {0.3*level}
+ {rise+0.4n} {0.4*level} {rise+0.5n} {0.5*level} {rise+0.6n} {0.6*level}
+ {rise+0.7n} {0.7*level} {rise+0.8n} {0.8*level} {rise+0.9n} {0.9*level} {rise+1n} {level}
+ {drop} {level} {drop+0.1n} {0.9*level} {drop+0.2n} {0.8*level} {drop+0.3n} {0.7*level}
+ {drop+0.4n} {0.6*level} {drop+0.5n} {0.5*level} {drop+0.6n} {0.4*level}
+ {drop+0.7n} {0.3*level} {drop+0.8n} {0.2*level} {drop+0.9n} {0.1*level} {drop+1n} 0
+ {drop+low} 0 {drop+low+0.1n} {0.1*level} {drop+low+0.2n} {0.2*level}
+ {drop+low+0.3n} {0.3*level} {drop+low+0.4n} {0.4*level} {drop+low+0.5n} {0.5*level}
+ {drop+low+0.6n} {0.6*level} {drop+low+0.7n} {0.7*level} {drop+low+0.8n} {0.8*level}
+ {drop+low+0.9n} {0.9*level} {drop+low+1n} {level})
rsource source en 1k
.ends bench_enable
