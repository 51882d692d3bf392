# sar10 builds and benches
include mk/cosim.mk
