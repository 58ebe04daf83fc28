# Switching activity for the final power report

# Toggle every input 0.1 times a 4000 ps reference cycle and let OpenSTA carry
# that through the logic and registers; clock nets follow their own periods
set_power_activity -input -density [expr {0.1 / 4000.0}] -duty 0.5
