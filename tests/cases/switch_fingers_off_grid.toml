[control.trim.switch]
w = 28.0
ng = 3
