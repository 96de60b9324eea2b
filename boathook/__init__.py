"""boathook-lane: link model, pattern generators and waveform measurements of the 2 Gb/s slice."""
