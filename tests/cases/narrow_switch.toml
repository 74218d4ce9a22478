[control.trim.switch]
w = 0.14
ng = 1
