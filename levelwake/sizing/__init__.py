"""gm/ID tables and the Pelgrom offset prediction."""
