"""Measurement, plotting and model code of the carmine-column channel."""
