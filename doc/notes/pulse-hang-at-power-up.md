# Access pulse could hang at power-up

The pulse latch of the timing block could come up (or be found by the operating point) with RUN high and CEQ low, and the pulse then never ended.

RUN is also reset whenever CEQ is low after the address margin, so RUN low is the only DC state with no access.
