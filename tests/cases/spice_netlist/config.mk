# Test settings
export DESIGN_NAME = small
export CORE_AREA ?= 20 20 120 120
