* RTL logic starting awake in measurement mode

.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cosim_awake.vvp"] delay=100p
