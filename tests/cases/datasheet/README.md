# A project's README

## Results

<!-- results: written by model/datasheet.py (make datasheet) from the run that the datasheet names -->
stale
<!-- end of results -->

## After
