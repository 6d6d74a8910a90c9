* TANK NOISE
* Seeded white current across the tank at the thermal density 4kT/Rp of a 400 ohm tank, sampled every 10 ps.
.param rp_tank=400 noise_step=10p
.param noise_sigma={sqrt(4*1.380649e-23*300/rp_tank/(2*noise_step))}
inoise lp ln dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)
