[control.trim.switch]
ng = 0
