"""Technology modules: one per process, holding every layer and rule value."""
