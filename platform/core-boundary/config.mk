# ORFS platform for the core-boundary configuration of border-shift (VDDH and VDDL come from rules.py,
# passed by `border-shift block` as BS_VDDH / BS_VDDL).
export BS_CONFIG = core-boundary
include $(PLATFORM_DIR)/../common/platform.mk
