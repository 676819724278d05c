.subckt pfd vdd vss ref fb en hold up upb dn dnb
Aadc [ref fb en hold] [dref dfb den dhold] adc_pfd
Aone one one_pfd
Aenable [den ~dhold] enable and_pfd
* enable retimed on the falling edge of this detector's own reference
Aretime enable ~dref null null enabled enabledb dff_pfd
Aup one dref null reset qup qupb dff_pfd
Adn one dfb null reset qdn qdnb dff_pfd
Aboth [qup qdn] both and_reset
Areset [both enabledb] reset or_pfd
Adac [qup qupb qdn qdnb] [up upb dn dnb] dac_pfd
.model adc_pfd adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model one_pfd d_pullup
.model and_pfd d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
* reset delay
.model and_reset d_and(rise_delay=150p fall_delay=20p)
.model dff_pfd d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1e-12 fall_delay=1e-12)
.ends
