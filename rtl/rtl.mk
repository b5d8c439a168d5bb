# Logic: synthesis and the reset test
