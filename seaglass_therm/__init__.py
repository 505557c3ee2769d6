"""seaglass-therm: zoom-ADC temperature sensor support code."""
