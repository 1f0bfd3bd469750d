# routes listed by name instead of as tables
route = ["core_victim", "core_aggressor"]
