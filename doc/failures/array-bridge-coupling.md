# Lower bottom plates coupled to the top plates in the first array

## Symptom

The first extraction of the drawn array (`signoff extract signoff/cdac_array.toml`) gave 0.29 fF from BM31 to TOPM, 0.16 fF from BM31 to TOPR and 0.41 fF from BOFS to TOPR, against at most 0.03 fF for a lower bottom-plate net. BRGM coupled 5.3 fF to BM3.

## Cause

The bottom plate of each bridge is a Metal5 plate on TOPM or TOPR, and it faced the Metal5 bottom plates of its neighbours (BM31 and BOFS units) across the 2.22 um gap. The BRGM exit ran down the last track of its column, beside the route of the upper unit BM3 for about 35 um.

## Fix

Grounded Metal5 bars now stand in the gaps between each bridge plate and its active neighbours, tied to the Metal4 shields below. The BRGM exit runs on a slot of its own between the two VREFL tracks of its column. The next extraction gave at most 0.016 fF (BRGM to TOPR) and 0.012 fF (BM31 to TOPM).
