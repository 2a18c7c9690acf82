Behavioural model and model bench
=================================

The Python model and its command bench are not built yet, so the rows trim_error,
one_point_error and model_agreement stand on the pending list. The model bench will hold to the
rules below, which come from a reading of the plan and are written here so that the first version
carries them.

Oscillator over temperature
---------------------------

One oscillator transient a sample gives the charge per period at one temperature only. It cannot
separate the OTA's delay term k from the fixed delay t_f, and it cannot show k changing with
temperature (in weak inversion the OTA's delay on a ramp goes as the square root of T over
I_osc, not as 1/I_osc) or leakage at 125 C. At each corner the bench therefore simulates the
oscillator alone at -40, 30, 110 and 125 C, each time fed with the core current of that
temperature, and the model takes the period as a function of current and temperature from
those four runs. With k at 5 % of the period at 30 C, a model that ignores this misreads -40 C
by about -0.8 C after the two-point trim.

Trim supply and read supply
---------------------------

The tester trims every part at 1.8 V, whatever supply it will later run from. The bench
simulates the blocks at 1.8 V for the tester's readings at 30 and 110 C, keeps the codes that
the tester's arithmetic (hadtsense.trim) chooses, and simulates the blocks again at the corner's
own supply for the error from -40 to 125 C. Trimming and reading at the same supply would cancel
the supply term: a frequency change of d between 1.8 V and the corner's supply reads as
d (T - T_0), which is largest at 125 C.
