* leaf level
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/deck_image.vvp"]
