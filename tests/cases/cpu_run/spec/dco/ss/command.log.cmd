python3 bench/dco.py
