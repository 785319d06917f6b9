# tx_logic: flow settings of the TX die's logic
export BLOCK = tx_logic
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export ABC_CLOCK_PERIOD_IN_PS = 500
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.40
# outputs unbuffered: tx_ck_en has 185 ps from tx_fck2 at the port
export BUFFER_PORTS_ARGS = -inputs
# a site of padding each side of every cell makes pin access cheap
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
