# Test case: a sizes file that sets no dict `sizes`
set other 1
