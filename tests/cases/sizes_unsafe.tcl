# Test case: a sizes file that runs a command before it sets its sizes
exec touch x
set sizes {a {model nfet_01v8}}
