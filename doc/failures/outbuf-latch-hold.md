# Output buffer held by its own cross-coupled pair

In the first cut the 0.4 V CML swing reached the self-biased inverters as 0.35 V, the first inverter
gave only 0.7 V at 5 GHz, and the weak cross-coupled pair between the chains held both outputs at
one level. The first inverter was doubled in width and the CML tail raised to 1.2 mA so that it swings
about 0.5 V at 5 GHz, after which both chains toggle at tt and at the fast corners.
