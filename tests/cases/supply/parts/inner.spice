.model probe d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/probe.vvp"]
