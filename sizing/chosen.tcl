set beta 2
