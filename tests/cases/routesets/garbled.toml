# the name's closing quote is lost
[[route]]
name = "core_victim
kind = "core"
