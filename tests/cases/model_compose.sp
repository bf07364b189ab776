model compose test
.include tests/cases/model_compose_level.spice

x1 a 0 outer
v1 a 0 1

.control
op
print v(a)
.endc
.end
