* gm/ID sweep of {{ kind }} at {{ corner.name }}
.lib {{ library }} {{ corner.process }}
.temp {{ corner.temp }}
{% if polarity == "n" %}
Vg g 0 0
Vd d 0 {{ vds }}
{% else %}
Vg 0 g 0
Vd 0 d {{ vds }}
{% endif %}
{% for length in lengths %}
X{{ loop.index }} d g 0 0 sky130_fd_pr__{{ kind }} W={{ width }} L={{ length }} nf=1
{% endfor %}
.control
set num_threads=1
save {{ probes | join(" ") }}
dc vg 0 {{ vgs_max }} {{ step }}
set wr_vecnames
set wr_singlescale
wrdata {{ output }} {{ probes | join(" ") }}
echo {{ done }}
.endc
.end
