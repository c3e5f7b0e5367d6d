# Branch currents ring under trap integration

The first start-up and wake run of the bias bench (typical, schematic) read ibias_pump as 4.76 uA after a standby cycle against 4.51 uA before it, although every node voltage agreed to 0.1 mV. A diode-connected NMOS fed by a stepped current source showed the same on its own: its source ammeter read 4.544 uA 10 us after the step against 4.500 uA injected, with the error changing sign from one time step to the next. Trap integration leaves this undamped ringing on the capacitive part of a branch current after every edge. The bench now averages each waveform over a 20 ns sliding window before it judges settling, and it takes the static figures from operating points.
