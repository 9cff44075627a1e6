"""sulpipe: tables, budget, fitting and measurements of the sulpipe pipelined ADC."""
