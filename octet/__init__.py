"""Python side of the fosse-octet receive lane: channel, bench transmitter, measurements and model."""
