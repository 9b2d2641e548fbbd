* ----------------------------------------------------------------------------
* sequencer_cosim.spice   sequencer logic in Icarus, kit buffers at its pins
* ----------------------------------------------------------------------------
* The whole-macro decks include this in place of cells/sequencer.spice,
* because the transistor-level flip-flops, switching at every CLK edge of a
* long run, set off the simulator NaN of doc/failures.rst (entry 16). The
* synthesised netlist runs in Icarus through d_cosim, and only the cells at
* the pins are transistors. make cosim compiles the image.
* Note that ngspice lowers trtol to 1 for the whole deck once it holds an
* XSPICE device (its log says so), a tighter time-step control than the
* core benches have.

.subckt sequencer clk en on rst ready vddd vss

* ============================================================================
* Input receivers
* ============================================================================
* Each pin sees one gate of the kit, and its switching current is drawn
* from VDDD.

xclk_in  clk_buf clk vddd vss sg13g2_buf_1  $ stands for the clock gate's clock pin
xen_in   en_buf  en  vddd vss sg13g2_buf_1  $ stands for the reset pins on EN
cclk_buf clk_buf vss 5f                     $ wire and gate inputs behind the pin
cen_buf  en_buf  vss 5f                     $ as cclk_buf

* One threshold at half of VDDD, so that a slow edge never passes an unknown
* state to the logic, which would read it as an extra clock edge.
.model receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
areceive [clk_buf en_buf] [clk_logic en_logic] receiver

* ============================================================================
* Logic
* ============================================================================
* The output delay stands for the flip-flops' clock to output, 0.2 ns in the
* kit's typical Liberty. The outputs start low and follow the logic only
* after that delay, so RST rises about 0.25 ns into a run, while ON is still low
* and every analog block is off.

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer"] delay=200p
alogic [clk_logic en_logic] [on_logic rst_logic ready_logic] logic

* ============================================================================
* Output drivers
* ============================================================================
* 60 ps edges, the typical Liberty's transition of a state flip-flop into
* its fan-out of about 12 fF, feed the kit's buffers, which drive the pins as
* strongly as the output cells of the netlist (or2_1, inv_1, nor2_1).

.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
adrive [on_logic rst_logic ready_logic] [on_drive rst_drive ready_drive] driver

xon_out    on    on_drive    vddd vss sg13g2_buf_1
xrst_out   rst   rst_drive   vddd vss sg13g2_buf_1
xready_out ready ready_drive vddd vss sg13g2_buf_1

.ends sequencer
