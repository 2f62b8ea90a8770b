* RTL logic starting from reset

.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cosim_reset.vvp"] delay=100p
