# ORFS platform for the io-boundary configuration of border-shift (VDDH and VDDL come from rules.py,
# passed by `border-shift block` as BS_VDDH / BS_VDDL).
export BS_CONFIG = io-boundary
include $(PLATFORM_DIR)/../common/platform.mk
