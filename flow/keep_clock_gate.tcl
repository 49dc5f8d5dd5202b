# The slang frontend names the module after its instance, hence the pattern
setattr -mod -set keep_hierarchy 1 lapwing_sar_clock_gate*
