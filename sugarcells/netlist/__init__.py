"""Hdl21 netlist generators; these run in .venv-hdl21."""
