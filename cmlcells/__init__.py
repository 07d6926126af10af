"""Current-mode cell library drivers."""
